v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gentle_fill_1: filler, one site wide, no devices.} -80 -80 0 0 0.3 0.3 {}
C {iopin.sym} -80 -20 0 1 {name=p1 lab=VDD sim_pinnumber=1}
C {iopin.sym} -80 20 0 1 {name=p2 lab=VSS sim_pinnumber=2}
