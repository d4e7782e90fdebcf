* C-element like gentle_c2_1: N stack Y-B-nm-A-VSS, P stack VDD-A-pm-B-Y.
.subckt c2 A B Y VDD VSS
MM1 nm A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MM2 Y B nm VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MM3 pm A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MM4 Y B pm VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends
