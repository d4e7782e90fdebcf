* Inverter in four fingers per row: 8 fingers, the exhaustive limit.
.subckt inv_ng4 A Y VDD VSS
MM1 Y A VSS VSS sg13_lv_nmos w=2.96u l=0.13u ng=4 m=1
MM2 Y A VDD VDD sg13_lv_pmos w=4.48u l=0.13u ng=4 m=1
.ends
