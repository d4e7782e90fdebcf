* 4-drive buffer at the kit's sizes: w is the total over the fingers.
.subckt buf4 A X VDD VSS
MN1 n1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP1 n1 A VDD VDD sg13_lv_pmos w=1.68u l=0.13u ng=2 m=1
MN2 X n1 VSS VSS sg13_lv_nmos w=2.96u l=0.13u ng=4 m=1
MP2 X n1 VDD VDD sg13_lv_pmos w=4.48u l=0.13u ng=4 m=1
.ends
