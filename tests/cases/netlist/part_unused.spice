* Part gentle_spare, opened on line 11, is placed by no instance.
.subckt part_unused A Y VDD VSS
x1 A Y VDD VSS gentle_inv_1
.ends

.subckt gentle_inv_1 A Y VDD VSS
MM1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MM2 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends

.subckt gentle_spare A Y VDD VSS
MM1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ends
