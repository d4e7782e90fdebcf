v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gentle_tap: well and substrate tie cell, no devices.
The layout draws an NWell tie to VDD and a substrate tie to VSS;
LVS reads both as wires.} -80 -120 0 0 0.3 0.3 {}
C {iopin.sym} -80 -20 0 1 {name=p1 lab=VDD sim_pinnumber=1}
C {iopin.sym} -80 20 0 1 {name=p2 lab=VSS sim_pinnumber=2}
