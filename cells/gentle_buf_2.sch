v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gentle_buf_2: buffer, X = A, two inverters through net n1.
Stage 1: N 0.64u / P 1.00u.
Stage 2: N 1.48u / P 2.24u in two fingers each (ng=2; w is the total width).
All l = 0.13u.} -80 -260 0 0 0.3 0.3 {}
N -80 0 -20 0 {lab=A}
N -20 -60 -20 0 {lab=A}
N -20 0 -20 60 {lab=A}
N 20 -30 20 0 {lab=n1}
N 20 0 20 30 {lab=n1}
N 20 0 100 0 {lab=n1}
N 100 0 180 0 {lab=n1}
N 180 -60 180 0 {lab=n1}
N 180 0 180 60 {lab=n1}
N 220 -30 220 0 {lab=X}
N 220 0 220 30 {lab=X}
N 220 0 320 0 {lab=X}
N -80 -120 20 -120 {lab=VDD}
N 20 -120 220 -120 {lab=VDD}
N 20 -120 20 -90 {lab=VDD}
N 220 -120 220 -90 {lab=VDD}
N 20 -60 60 -60 {lab=VDD}
N 220 -60 260 -60 {lab=VDD}
N -80 120 20 120 {lab=VSS}
N 20 120 220 120 {lab=VSS}
N 20 90 20 120 {lab=VSS}
N 220 90 220 120 {lab=VSS}
N 20 60 60 60 {lab=VSS}
N 220 60 260 60 {lab=VSS}
C {ipin.sym} -80 0 0 0 {name=p1 lab=A sim_pinnumber=1}
C {opin.sym} 320 0 0 0 {name=p2 lab=X sim_pinnumber=2}
C {iopin.sym} -80 -120 0 1 {name=p3 lab=VDD sim_pinnumber=3}
C {iopin.sym} -80 120 0 1 {name=p4 lab=VSS sim_pinnumber=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=M1
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=M2
l=0.13u
w=1.00u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 60 0 0 {name=M3
l=0.13u
w=1.48u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -60 0 0 {name=M4
l=0.13u
w=2.24u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_wire.sym} 100 0 0 0 {name=l1 lab=n1}
C {lab_pin.sym} 60 -60 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 60 60 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 260 -60 0 1 {name=l4 lab=VDD}
C {lab_pin.sym} 260 60 0 1 {name=l5 lab=VSS}
