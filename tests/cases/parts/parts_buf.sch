v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {parts_buf: a buffer built from two gentle_inv_1 parts, X = A.
Net mid passes between the parts on a Metal3 track inside the cell.} -100 -200 0 0 0.3 0.3 {}
N -100 0 -40 0 {lab=A}
N 40 0 160 0 {lab=mid}
N 240 0 300 0 {lab=X}
N -100 -100 200 -100 {lab=VDD}
N 0 -100 0 -40 {lab=VDD}
N 200 -100 200 -40 {lab=VDD}
N -100 100 200 100 {lab=VSS}
N 0 40 0 100 {lab=VSS}
N 200 40 200 100 {lab=VSS}
C {lab_wire.sym} 100 0 0 0 {name=p5 sig_type=std_logic lab=mid}
C {gentle_inv_1.sym} 0 0 0 0 {name=x1}
C {gentle_inv_1.sym} 200 0 0 0 {name=x2}
C {ipin.sym} -100 0 0 0 {name=p1 lab=A sim_pinnumber=1}
C {opin.sym} 300 0 0 0 {name=p2 lab=X sim_pinnumber=2}
C {iopin.sym} -100 -100 0 1 {name=p3 lab=VDD sim_pinnumber=3}
C {iopin.sym} -100 100 0 1 {name=p4 lab=VSS sim_pinnumber=4}
