v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 -80 60 80 60 {}
L 4 -80 -60 -80 60 {}
L 4 80 -60 80 60 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=IBIAS dir=inout}
L 4 -100 -40 -80 -40 {}
T {IBIAS} -75 -46 0 0 0.2 0.2 {}
B 5 97.5 -42.5 102.5 -37.5 {name=IB1 dir=inout}
L 4 80 -40 100 -40 {}
T {IB1} 75 -46 0 1 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=IB2 dir=inout}
L 4 80 -20 100 -20 {}
T {IB2} 75 -26 0 1 0.2 0.2 {}
B 5 -22.5 -82.5 -17.5 -77.5 {name=VDDA dir=inout}
L 4 -20 -80 -20 -60 {}
T {VDDA} -30 -58 0 0 0.2 0.2 {}
B 5 -22.5 77.5 -17.5 82.5 {name=VSS dir=inout}
L 4 -20 60 -20 80 {}
T {VSS} -30 44 0 0 0.2 0.2 {}
T {@symname} -75 -80 0 0 0.25 0.25 {}
T {@name} -75 64 0 0 0.25 0.25 {}
