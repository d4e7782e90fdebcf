* An inverter drawn with its supplies on the right (inv_right.order) between
* two gentle_inv_1, whose supplies are on their left: where inv_right is
* followed by gentle_inv_1, the two facing supply strips may be shared.
.subckt shared A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
x1 A m1 VDD VSS gentle_inv_1
x2 m1 m2 VDD VSS inv_right
x3 m2 X VDD VSS gentle_inv_1
.ends

.subckt inv_right A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MM1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MM2 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends

.subckt gentle_inv_1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MM1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MM2 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends
