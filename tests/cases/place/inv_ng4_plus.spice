* The four-finger inverter and one more N device: 9 fingers.
.subckt inv_ng4_plus A B Y VDD VSS
MM1 Y A VSS VSS sg13_lv_nmos w=2.96u l=0.13u ng=4 m=1
MM2 Y A VDD VDD sg13_lv_pmos w=4.48u l=0.13u ng=4 m=1
MM3 Y B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ends
