* Two gentle_inv_1 joined on net mid, which runs between the parts on one
* Metal3 track; no other net passes between them.
.subckt buf2 A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
x1 A mid VDD VSS gentle_inv_1
x2 mid X VDD VSS gentle_inv_1
.ends

.subckt gentle_inv_1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MM1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MM2 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends
