v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 -60 80 60 80 {}
L 4 -60 -80 -60 80 {}
L 4 60 -80 60 80 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=VDDA dir=inout}
L 4 -80 -50 -60 -50 {}
T {VDDA} -55 -56 0 0 0.2 0.2 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=VDDD dir=inout}
L 4 -80 -30 -60 -30 {}
T {VDDD} -55 -36 0 0 0.2 0.2 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=VREFP dir=inout}
L 4 -80 -10 -60 -10 {}
T {VREFP} -55 -16 0 0 0.2 0.2 {}
B 5 -82.5 7.5 -77.5 12.5 {name=VREFN dir=inout}
L 4 -80 10 -60 10 {}
T {VREFN} -55 4 0 0 0.2 0.2 {}
B 5 -82.5 27.5 -77.5 32.5 {name=VCM dir=inout}
L 4 -80 30 -60 30 {}
T {VCM} -55 24 0 0 0.2 0.2 {}
B 5 -82.5 47.5 -77.5 52.5 {name=VCMI dir=inout}
L 4 -80 50 -60 50 {}
T {VCMI} -55 44 0 0 0.2 0.2 {}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
L 4 0 80 0 100 {}
T {VSS} -10 65 0 0 0.2 0.2 {}
T {@symname} -55 -98 0 0 0.25 0.25 {}
T {@name} -55 84 0 0 0.25 0.25 {}
