* Two distinct parts, the C-element placed in upper case, with nets
* joined in an order other than the port order.
.subckt pair A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
x1 B A c VDD VSS GENTLE_C2_1
x2 c Y VDD VSS gentle_inv_1
.ends

.subckt gentle_c2_1 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MM1 nm A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MM2 Y B nm VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MM3 pm A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MM4 Y B pm VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends

.subckt gentle_inv_1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MM1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MM2 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends
