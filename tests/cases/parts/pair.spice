* Two parts of two inverters each, with n1 and n2 both passing from the
* first part to the second. Whichever part is on the left, both trunks
* cross the boundary between them, so the cell needs two Metal3 tracks.
.subckt pair A1 A2 Y1 Y2 VDD VSS
*.PININFO A1:I A2:I Y1:O Y2:O VDD:B VSS:B
x1 A1 A2 n1 n2 VDD VSS inv2
x2 n1 n2 Y1 Y2 VDD VSS inv2
.ends

.subckt inv2 A1 A2 Y1 Y2 VDD VSS
*.PININFO A1:I A2:I Y1:O Y2:O VDD:B VSS:B
MM1 Y1 A1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MM2 Y1 A1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MM3 Y2 A2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MM4 Y2 A2 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends
