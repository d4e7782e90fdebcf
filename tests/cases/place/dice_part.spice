* The DICE part of cells/gentle_dice_part.sch as exported, drawn from its
* stated order (dice_part.order, the cell's own order file).
.subckt dice_part D CLK NCK N1 N2 N3 N4 VDD VSS
*.PININFO D:I CLK:I NCK:I N1:B N2:B N3:B N4:B VDD:B VSS:B
MM5 N1 N4 VDD VDD sg13_lv_pmos w=0.30u l=0.30u ng=1 m=1
MM1 N1 N2 VSS VSS sg13_lv_nmos w=0.30u l=0.30u ng=1 m=1
MM6 N2 N1 VDD VDD sg13_lv_pmos w=0.30u l=0.30u ng=1 m=1
MM2 N2 N3 VSS VSS sg13_lv_nmos w=0.30u l=0.30u ng=1 m=1
MM7 N3 N2 VDD VDD sg13_lv_pmos w=0.30u l=0.30u ng=1 m=1
MM3 N3 N4 VSS VSS sg13_lv_nmos w=0.30u l=0.30u ng=1 m=1
MM8 N4 N3 VDD VDD sg13_lv_pmos w=0.30u l=0.30u ng=1 m=1
MM4 N4 N1 VSS VSS sg13_lv_nmos w=0.30u l=0.30u ng=1 m=1
MM11 N1 NCK D VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
MM9 N1 CLK D VSS sg13_lv_nmos w=0.70u l=0.13u ng=1 m=1
MM12 N3 NCK D VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
MM10 N3 CLK D VSS sg13_lv_nmos w=0.70u l=0.13u ng=1 m=1
.ends
