* Four inverters in a chain that the netlist lists out of order: A, x3,
* x1, x4, x2, X. In the netlist's order the trunks cross three times over
* one point; in the chain's order one track serves them all.
.subckt four A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
x1 n3 n1 VDD VSS gentle_inv_1
x2 n2 X VDD VSS gentle_inv_1
x3 A n3 VDD VSS gentle_inv_1
x4 n1 n2 VDD VSS gentle_inv_1
.ends

.subckt gentle_inv_1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MM1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MM2 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends
