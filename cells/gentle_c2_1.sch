v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gentle_c2_1: inverting 2-input Muller C-element, no keeper
(Yan et al., "Novel Quadruple-Node-Upset-Tolerant Latch Designs with
Optimized Overhead for Reliable Computing in Harsh Radiation Environments",
Section 2, Fig. 2(a)). Y = not A when A = B; Y holds its value when A != B.

Sizes: N 0.74u each, P 1.12u each, l = 0.13u.
Each stack of two is drawn at the inv_1 finger widths, so the pull-up and
the pull-down of the C-element are each about half as strong as
gentle_inv_1's. Its output is a storage node with no keeper, so the devices
are not widened beyond the row's unfolded finger.
Internal stack nodes: pm (between the P devices), nm (between the N devices).} -80 260 0 0 0.3 0.3 {}
N -80 -150 -20 -150 {lab=A}
N -80 -60 -20 -60 {lab=B}
N -80 60 -20 60 {lab=B}
N -80 150 -20 150 {lab=A}
N -80 -210 20 -210 {lab=VDD}
N 20 -210 20 -180 {lab=VDD}
N 20 -150 60 -150 {lab=VDD}
N 20 -60 60 -60 {lab=VDD}
N 20 -120 20 -105 {lab=pm}
N 20 -105 20 -90 {lab=pm}
N 20 -105 60 -105 {lab=pm}
N 20 -30 20 0 {lab=Y}
N 20 0 20 30 {lab=Y}
N 20 0 120 0 {lab=Y}
N 20 90 20 105 {lab=nm}
N 20 105 20 120 {lab=nm}
N 20 105 60 105 {lab=nm}
N -80 210 20 210 {lab=VSS}
N 20 180 20 210 {lab=VSS}
N 20 60 60 60 {lab=VSS}
N 20 150 60 150 {lab=VSS}
C {ipin.sym} -80 -150 0 0 {name=p1 lab=A sim_pinnumber=1}
C {ipin.sym} -80 -60 0 0 {name=p2 lab=B sim_pinnumber=2}
C {opin.sym} 120 0 0 0 {name=p3 lab=Y sim_pinnumber=3}
C {iopin.sym} -80 -210 0 1 {name=p4 lab=VDD sim_pinnumber=4}
C {iopin.sym} -80 210 0 1 {name=p5 lab=VSS sim_pinnumber=5}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=M1
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=M2
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -150 0 0 {name=M3
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=M4
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -80 60 0 0 {name=l1 lab=B}
C {lab_pin.sym} -80 150 0 0 {name=l2 lab=A}
C {lab_pin.sym} 60 -150 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 60 -60 0 1 {name=l4 lab=VDD}
C {lab_pin.sym} 60 -105 0 1 {name=l5 lab=pm}
C {lab_pin.sym} 60 105 0 1 {name=l6 lab=nm}
C {lab_pin.sym} 60 60 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 60 150 0 1 {name=l8 lab=VSS}
