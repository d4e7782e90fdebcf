v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 0 -20 0 {}
L 4 20 0 40 0 {}
L 4 0 -40 0 -30 {}
L 4 0 30 0 40 {}
L 4 -20 -30 20 -30 {}
L 4 20 -30 20 30 {}
L 4 20 30 -20 30 {}
L 4 -20 30 -20 -30 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=A dir=in}
B 5 37.5 -2.5 42.5 2.5 {name=Y dir=out}
B 5 -2.5 -42.5 2.5 -37.5 {name=VDD dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=VSS dir=inout}
T {A} -17.5 -5 0 0 0.15 0.15 {}
T {Y} 17.5 -5 0 1 0.15 0.15 {}
T {VDD} 2.5 -28 0 0 0.15 0.15 {}
T {VSS} 2.5 18 0 0 0.15 0.15 {}
T {@symname} -20 -50 0 0 0.2 0.2 {}
T {@name} 25 -25 0 0 0.2 0.2 {}
