* 3-input NOR with small devices: P stack VDD-A-n1-B-n2-C-Y, N devices in
* parallel on Y. Routed by the router of commit 3fbaaea, a Metal1 piece of A
* stays at 0.08625 um2, under M1_d, because the growth ran over A's own pad
.subckt nor3 A B C Y VDD VSS
MP1 n1 A VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
MP2 n2 B n1 VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
MP3 Y C n2 VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
MN1 Y A VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MN2 Y B VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MN3 Y C VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
.ends
