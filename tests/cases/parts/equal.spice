* Two equal parts, each a buffer whose inner net is N1, the name of a
* storage node: painted flat, the two N1 must keep two labels.
.subckt equal A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
x1 A mid VDD VSS buf_n1
x2 mid X VDD VSS buf_n1
.ends

.subckt buf_n1 A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MM1 N1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MM2 N1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MM3 X N1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MM4 X N1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends
