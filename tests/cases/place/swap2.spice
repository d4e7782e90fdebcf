* two input-split inverters with their gate nets swapped: Y has A on its P
* gate and B on its N gate, Z the other way round, as each pair of DICE
* drivers has. The router does not route it in any ordering, widened or not
.subckt swap2 A B Y Z VDD VSS
MP1 Y A VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
MN1 Y B VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MP2 Z B VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
MN2 Z A VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
.ends
