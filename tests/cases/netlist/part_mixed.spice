* The cell holds a device on line 3 and an instance on line 4.
.subckt part_mixed A Y VDD VSS
MM1 n1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
x1 n1 Y VDD VSS gentle_inv_1
.ends

.subckt gentle_inv_1 A Y VDD VSS
MM1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MM2 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends
