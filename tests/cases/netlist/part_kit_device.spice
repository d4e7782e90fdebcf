* The simulation form of a kit device inside part gentle_inv_1, on line 8.
.subckt part_kit_device A Y VDD VSS
x1 A Y VDD VSS gentle_inv_1
.ends

.subckt gentle_inv_1 A Y VDD VSS
MM1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XM2 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends
