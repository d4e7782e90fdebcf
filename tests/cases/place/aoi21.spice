* 2-1 AND-OR-invert at the kit's sizes: Y = !(A1 A2 + B1).
.subckt aoi21 A1 A2 B1 Y VDD VSS
MN1 Y B1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN2 n1 A2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN3 Y A1 n1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP1 Y B1 p1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP2 p1 A2 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP3 p1 A1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends
