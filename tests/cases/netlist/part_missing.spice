* Instance x2 on line 4 places gentle_foo, which is not defined here.
.subckt part_missing A Y VDD VSS
x1 A n1 VDD VSS gentle_inv_1
x2 n1 Y VDD VSS gentle_foo
.ends

.subckt gentle_inv_1 A Y VDD VSS
MM1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MM2 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends
