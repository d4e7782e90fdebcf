* w=0.7412u is not on the 0.005 um grid (line 4).
.subckt offgrid A Y VDD VSS
MM2 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MM1 Y A VSS VSS sg13_lv_nmos w=0.7412u l=0.13u ng=1 m=1
.ends
