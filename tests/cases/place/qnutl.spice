* QNUTL latch of Yan et al., "Novel Quadruple-Node-Upset-Tolerant Latch Designs
* with Optimized Overhead for Reliable Computing in Harsh Radiation Environments",
* Section 3.1 and Appendix. The sizes are placement-test sizes, not the cell's.
.subckt qnutl D CLK NCK Q VDD VSS
* dice1
MM1 N1 N2 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MM2 N1 N4 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
MM3 N2 N3 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MM4 N2 N1 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
MM5 N3 N4 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MM6 N3 N2 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
MM7 N4 N1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MM8 N4 N3 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
* dice2
MM9 N5 N6 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MM10 N5 N8 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
MM11 N6 N7 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MM12 N6 N5 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
MM13 N7 N8 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MM14 N7 N6 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
MM15 N8 N5 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MM16 N8 N7 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
* dice3
MM17 N9 N10 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MM18 N9 N12 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
MM19 N10 N11 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MM20 N10 N9 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
MM21 N11 N12 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MM22 N11 N10 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
MM23 N12 N9 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MM24 N12 N11 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
* write gates
MM25 N2 CLK D VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MM26 N2 NCK D VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MM27 N4 CLK D VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MM28 N4 NCK D VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MM29 N6 CLK D VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MM30 N6 NCK D VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MM31 N8 CLK D VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MM32 N8 NCK D VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MM33 N10 CLK D VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MM34 N10 NCK D VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MM35 N12 CLK D VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MM36 N12 NCK D VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MM37 Q CLK D VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MM38 Q NCK D VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
* ce1
MM39 ce1n N1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MM40 X1 N5 ce1n VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MM41 ce1p N1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MM42 X1 N5 ce1p VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
* ce2
MM43 ce2n N7 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MM44 X2 N9 ce2n VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MM45 ce2p N7 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MM46 X2 N9 ce2p VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
* ce3
MM47 ce3n N3 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MM48 X3 N11 ce3n VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MM49 ce3p N3 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MM50 X3 N11 ce3p VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
* ce4
MM51 ce4n X1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MM52 X4 X2 ce4n VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MM53 ce4p X1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MM54 X4 X2 ce4p VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
* ce5
MM55 ce5n X2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MM56 X5 X3 ce5n VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MM57 ce5p X2 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MM58 X5 X3 ce5p VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
* ce6, off while CLK is high
MM59 ce6n1 X4 VSS VSS sg13_lv_nmos w=0.96u l=0.13u ng=1 m=1
MM60 ce6n2 X5 ce6n1 VSS sg13_lv_nmos w=0.96u l=0.13u ng=1 m=1
MM61 Q NCK ce6n2 VSS sg13_lv_nmos w=0.96u l=0.13u ng=1 m=1
MM62 ce6p1 X4 VDD VDD sg13_lv_pmos w=1.24u l=0.13u ng=1 m=1
MM63 ce6p2 X5 ce6p1 VDD sg13_lv_pmos w=1.24u l=0.13u ng=1 m=1
MM64 Q CLK ce6p2 VDD sg13_lv_pmos w=1.24u l=0.13u ng=1 m=1
.ends
