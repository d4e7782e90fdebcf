* Five inverters side by side in one cell, with no net between them. With
* the cell's 400,000 routing trials none of GENTLE's 12 placements routed
* (306,794 trials spent); the width table runs it with 20,000 (listed miss).
.subckt inv5 A1 A2 A3 A4 A5 Y1 Y2 Y3 Y4 Y5 VDD VSS
*.PININFO A1:I A2:I A3:I A4:I A5:I Y1:O Y2:O Y3:O Y4:O Y5:O VDD:B VSS:B
MM1 Y1 A1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MM2 Y1 A1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MM3 Y2 A2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MM4 Y2 A2 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MM5 Y3 A3 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MM6 Y3 A3 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MM7 Y4 A4 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MM8 Y4 A4 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MM9 Y5 A5 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MM10 Y5 A5 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends
