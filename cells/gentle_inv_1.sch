v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gentle_inv_1: inverter, Y = not A.
N 0.74u / P 1.12u, l = 0.13u (the drive of sg13g2_inv_1).} -80 -220 0 0 0.3 0.3 {}
N -80 0 -20 0 {lab=A}
N -20 -60 -20 0 {lab=A}
N -20 0 -20 60 {lab=A}
N 20 -30 20 0 {lab=Y}
N 20 0 20 30 {lab=Y}
N 20 0 120 0 {lab=Y}
N -80 -120 20 -120 {lab=VDD}
N 20 -120 20 -90 {lab=VDD}
N 20 -60 60 -60 {lab=VDD}
N -80 120 20 120 {lab=VSS}
N 20 90 20 120 {lab=VSS}
N 20 60 60 60 {lab=VSS}
C {ipin.sym} -80 0 0 0 {name=p1 lab=A sim_pinnumber=1}
C {opin.sym} 120 0 0 0 {name=p2 lab=Y sim_pinnumber=2}
C {iopin.sym} -80 -120 0 1 {name=p3 lab=VDD sim_pinnumber=3}
C {iopin.sym} -80 120 0 1 {name=p4 lab=VSS sim_pinnumber=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=M1
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=M2
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 60 -60 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 60 60 0 1 {name=l2 lab=VSS}
