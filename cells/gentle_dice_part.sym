v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 60 -80 60 80 {}
L 4 60 80 -60 80 {}
L 4 -60 80 -60 -80 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 0 -60 0 {}
L 4 -80 40 -60 40 {}
L 4 60 -60 80 -60 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
L 4 60 60 80 60 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=D dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=CLK dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=NCK dir=in}
B 5 77.5 -62.5 82.5 -57.5 {name=N1 dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=N2 dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=N3 dir=inout}
B 5 77.5 57.5 82.5 62.5 {name=N4 dir=inout}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
T {D} -55 -46 0 0 0.2 0.2 {}
T {CLK} -55 -6 0 0 0.2 0.2 {}
T {NCK} -55 34 0 0 0.2 0.2 {}
T {N1} 55 -66 0 1 0.2 0.2 {}
T {N2} 55 -26 0 1 0.2 0.2 {}
T {N3} 55 14 0 1 0.2 0.2 {}
T {N4} 55 54 0 1 0.2 0.2 {}
T {VDD} -11 -77 0 0 0.2 0.2 {}
T {VSS} -11 65 0 0 0.2 0.2 {}
T {@symname} -60 84 0 0 0.2 0.2 {}
T {@name} -60 -96 0 0 0.2 0.2 {}
