* transmission gate into an inverter: one column with NCK on its P gate and
* CLK on its N gate, one with Y on both
.subckt tgate A CLK NCK Z VDD VSS
MP1 Y NCK A VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
MN1 Y CLK A VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MP2 Z Y VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
MN2 Z Y VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
.ends
