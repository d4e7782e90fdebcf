* OR2 at the kit's sizes: a NOR2 into an inverter on n2.
.subckt or2 A B X VDD VSS
MP1 n2 B p1 VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
MP2 p1 A VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
MP3 X n2 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MN1 n2 A VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
MN2 n2 B VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
MN3 X n2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ends
