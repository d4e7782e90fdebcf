* Part gentle_loop instantiates itself on line 9.
.subckt part_self A Y VDD VSS
x1 A Y VDD VSS gentle_loop
.ends

.subckt gentle_loop A Y VDD VSS
MM1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MM2 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
x1 Y A VDD VSS gentle_loop
.ends
