v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 -60 40 60 40 {}
L 4 -60 -40 -60 40 {}
L 4 60 -40 60 40 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=A dir=inout}
L 4 -80 -10 -60 -10 {}
T {A} -55 -16 0 0 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=GATE dir=inout}
L 4 60 0 80 0 {}
T {GATE} 55 -6 0 1 0.2 0.2 {}
B 5 -82.5 7.5 -77.5 12.5 {name=EN dir=in}
L 4 -80 10 -60 10 {}
T {EN} -55 4 0 0 0.2 0.2 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDDA dir=inout}
L 4 0 -60 0 -40 {}
T {VDDA} -10 -38 0 0 0.2 0.2 {}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
L 4 0 40 0 60 {}
T {VSS} -10 25 0 0 0.2 0.2 {}
T {@symname} -55 -58 0 0 0.25 0.25 {}
T {@name} -55 44 0 0 0.25 0.25 {}
