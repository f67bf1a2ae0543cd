v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 -60 50 60 50 {}
L 4 -60 -50 -60 50 {}
L 4 60 -50 60 50 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=INP dir=in}
L 4 -80 -20 -60 -20 {}
T {INP} -55 -26 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=INN dir=in}
L 4 -80 0 -60 0 {}
T {INN} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=STROBE dir=in}
L 4 -80 20 -60 20 {}
T {STROBE} -55 14 0 0 0.2 0.2 {}
B 5 77.5 -12.5 82.5 -7.5 {name=D dir=out}
L 4 60 -10 80 -10 {}
T {D} 55 -16 0 1 0.2 0.2 {}
B 5 77.5 7.5 82.5 12.5 {name=DB dir=out}
L 4 60 10 80 10 {}
T {DB} 55 4 0 1 0.2 0.2 {}
B 5 -2.5 -72.5 2.5 -67.5 {name=VDDD dir=inout}
L 4 0 -70 0 -50 {}
T {VDDD} -10 -48 0 0 0.2 0.2 {}
B 5 -2.5 67.5 2.5 72.5 {name=VSS dir=inout}
L 4 0 50 0 70 {}
T {VSS} -10 35 0 0 0.2 0.2 {}
T {@symname} -55 -68 0 0 0.25 0.25 {}
T {@name} -55 54 0 0 0.25 0.25 {}
