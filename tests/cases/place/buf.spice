* Two-stage buffer like gentle_buf_2: stage 1 drives n1, stage 2 has two
* fingers in each row (w is the total width over the fingers).
.subckt buf A Y VDD VSS
MM1 n1 A VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MM2 n1 A VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
MM3 Y n1 VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2 m=1
MM4 Y n1 VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2 m=1
.ends
