v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gentle_dice_part: the DICE storage cell with its write gates, the part that the DICE latch and
the QNUTL are built from. While CLK is high (NCK low) the write gates load D into N1 and N3.
While CLK is low the four nodes hold.
The storage cell is the DICE of Calin, Nicolaidis and Velazco, "Upset Hardened Memory Design
for Submicron CMOS Technology" (IEEE Trans. Nucl. Sci., 1996). Node names N1 to N4 follow
Yan et al., "Novel Quadruple-Node-Upset-Tolerant Latch Designs with Optimized Overhead for
Reliable Computing in Harsh Radiation Environments", Section 3.1.
The inverter driving Ni has its P gate on N(i-1) and its N gate on N(i+1), indices modulo 4.
After a write N1 = N3 = D and N2 = N4 = not D. N1 to N4 are ports, so that the cell built from
the part reaches every node. The part has no output inverter.

Sizes, one finger each, as in gentle_dice_1.
M1 to M4 (N) and M5 to M8 (P), storage, 0.30u by 0.30u. The narrowest diffusion that takes a
contact, and a long gate that weakens the ring the write must overpower.
M9, M10 (N) 0.70u and M11, M12 (P) 0.84u, write gates.} -300 420 0 0 0.3 0.3 {}
N 20 -30 20 0 {lab=N1}
N 20 0 20 30 {lab=N1}
N 20 0 80 0 {lab=N1}
N -60 -60 -20 -60 {lab=N4}
N -60 60 -20 60 {lab=N2}
N 20 -120 20 -90 {lab=VDD}
N 20 -60 60 -60 {lab=VDD}
N 20 60 60 60 {lab=VSS}
N 20 90 20 120 {lab=VSS}
N 260 -30 260 0 {lab=N2}
N 260 0 260 30 {lab=N2}
N 260 0 320 0 {lab=N2}
N 180 -60 220 -60 {lab=N1}
N 180 60 220 60 {lab=N3}
N 260 -120 260 -90 {lab=VDD}
N 260 -60 300 -60 {lab=VDD}
N 260 60 300 60 {lab=VSS}
N 260 90 260 120 {lab=VSS}
N 500 -30 500 0 {lab=N3}
N 500 0 500 30 {lab=N3}
N 500 0 560 0 {lab=N3}
N 420 -60 460 -60 {lab=N2}
N 420 60 460 60 {lab=N4}
N 500 -120 500 -90 {lab=VDD}
N 500 -60 540 -60 {lab=VDD}
N 500 60 540 60 {lab=VSS}
N 500 90 500 120 {lab=VSS}
N 740 -30 740 0 {lab=N4}
N 740 0 740 30 {lab=N4}
N 740 0 800 0 {lab=N4}
N 660 -60 700 -60 {lab=N3}
N 660 60 700 60 {lab=N1}
N 740 -120 740 -90 {lab=VDD}
N 740 -60 780 -60 {lab=VDD}
N 740 60 780 60 {lab=VSS}
N 740 90 740 120 {lab=VSS}
N 980 -30 980 0 {lab=N1}
N 980 0 980 30 {lab=N1}
N 980 0 1040 0 {lab=N1}
N 900 -60 940 -60 {lab=NCK}
N 900 60 940 60 {lab=CLK}
N 980 -120 980 -90 {lab=D}
N 980 -60 1020 -60 {lab=VDD}
N 980 60 1020 60 {lab=VSS}
N 980 90 980 120 {lab=D}
N 1220 -30 1220 0 {lab=N3}
N 1220 0 1220 30 {lab=N3}
N 1220 0 1280 0 {lab=N3}
N 1140 -60 1180 -60 {lab=NCK}
N 1140 60 1180 60 {lab=CLK}
N 1220 -120 1220 -90 {lab=D}
N 1220 -60 1260 -60 {lab=VDD}
N 1220 60 1260 60 {lab=VSS}
N 1220 90 1220 120 {lab=D}
C {ipin.sym} -300 -150 0 0 {name=p1 lab=D sim_pinnumber=1}
C {ipin.sym} -300 -90 0 0 {name=p2 lab=CLK sim_pinnumber=2}
C {ipin.sym} -300 -30 0 0 {name=p3 lab=NCK sim_pinnumber=3}
C {iopin.sym} -300 30 0 1 {name=p4 lab=N1 sim_pinnumber=4}
C {iopin.sym} -300 90 0 1 {name=p5 lab=N2 sim_pinnumber=5}
C {iopin.sym} -300 150 0 1 {name=p6 lab=N3 sim_pinnumber=6}
C {iopin.sym} -300 210 0 1 {name=p7 lab=N4 sim_pinnumber=7}
C {iopin.sym} -300 270 0 1 {name=p8 lab=VDD sim_pinnumber=8}
C {iopin.sym} -300 330 0 1 {name=p9 lab=VSS sim_pinnumber=9}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=M5
l=0.30u
w=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=M1
l=0.30u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -60 0 0 {name=M6
l=0.30u
w=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 60 0 0 {name=M2
l=0.30u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -60 0 0 {name=M7
l=0.30u
w=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 60 0 0 {name=M3
l=0.30u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -60 0 0 {name=M8
l=0.30u
w=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 60 0 0 {name=M4
l=0.30u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -60 0 0 {name=M11
l=0.13u
w=0.84u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 60 0 0 {name=M9
l=0.13u
w=0.70u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -60 0 0 {name=M12
l=0.13u
w=0.84u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 60 0 0 {name=M10
l=0.13u
w=0.70u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 80 0 0 1 {name=l1 lab=N1}
C {lab_pin.sym} -60 -60 0 0 {name=l2 lab=N4}
C {lab_pin.sym} -60 60 0 0 {name=l3 lab=N2}
C {lab_pin.sym} 20 -120 0 1 {name=l4 lab=VDD}
C {lab_pin.sym} 60 -60 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 60 60 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 20 120 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=N2}
C {lab_pin.sym} 180 -60 0 0 {name=l9 lab=N1}
C {lab_pin.sym} 180 60 0 0 {name=l10 lab=N3}
C {lab_pin.sym} 260 -120 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 300 -60 0 1 {name=l12 lab=VDD}
C {lab_pin.sym} 300 60 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} 260 120 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 560 0 0 1 {name=l15 lab=N3}
C {lab_pin.sym} 420 -60 0 0 {name=l16 lab=N2}
C {lab_pin.sym} 420 60 0 0 {name=l17 lab=N4}
C {lab_pin.sym} 500 -120 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} 540 -60 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 540 60 0 1 {name=l20 lab=VSS}
C {lab_pin.sym} 500 120 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} 800 0 0 1 {name=l22 lab=N4}
C {lab_pin.sym} 660 -60 0 0 {name=l23 lab=N3}
C {lab_pin.sym} 660 60 0 0 {name=l24 lab=N1}
C {lab_pin.sym} 740 -120 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 780 -60 0 1 {name=l26 lab=VDD}
C {lab_pin.sym} 780 60 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 740 120 0 1 {name=l28 lab=VSS}
C {lab_pin.sym} 1040 0 0 1 {name=l29 lab=N1}
C {lab_pin.sym} 900 -60 0 0 {name=l30 lab=NCK}
C {lab_pin.sym} 900 60 0 0 {name=l31 lab=CLK}
C {lab_pin.sym} 980 -120 0 1 {name=l32 lab=D}
C {lab_pin.sym} 1020 -60 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 1020 60 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} 980 120 0 1 {name=l35 lab=D}
C {lab_pin.sym} 1280 0 0 1 {name=l36 lab=N3}
C {lab_pin.sym} 1140 -60 0 0 {name=l37 lab=NCK}
C {lab_pin.sym} 1140 60 0 0 {name=l38 lab=CLK}
C {lab_pin.sym} 1220 -120 0 1 {name=l39 lab=D}
C {lab_pin.sym} 1260 -60 0 1 {name=l40 lab=VDD}
C {lab_pin.sym} 1260 60 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 1220 120 0 1 {name=l42 lab=D}
