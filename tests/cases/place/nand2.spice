* NAND2: N stack Y-A-nm-B-VSS (nm internal), P pair sharing Y (contacted).
.subckt nand2 A B Y VDD VSS
MM1 Y A nm VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MM2 nm B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MM3 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MM4 Y B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends
