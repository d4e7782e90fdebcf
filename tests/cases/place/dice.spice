* DICE latch at placement-test sizes, not the cell's final sizes.
* Input-split inverters drive N1 to N4: P gate N(i-1), N gate N(i+1).
* Transmission gates (P gate NCK, N gate CLK) write D into N2 and N4, and
* an output inverter drives Q from N1.
.subckt dice D CLK NCK Q VDD VSS
MP1 N1 N4 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
MN1 N1 N2 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MP2 N2 N1 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
MN2 N2 N3 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MP3 N3 N2 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
MN3 N3 N4 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MP4 N4 N3 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
MN4 N4 N1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MP5 N2 NCK D VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
MN5 N2 CLK D VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
MP6 N4 NCK D VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
MN6 N4 CLK D VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
MP7 Q N1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MN7 Q N1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ends
