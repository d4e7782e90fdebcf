* Two cells in one file; the second .subckt is on line 6.
.subckt first A Y VDD VSS
MM1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ends

.subckt second A Y VDD VSS
MM1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ends
