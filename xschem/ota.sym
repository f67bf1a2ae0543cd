v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -180 80 -180 {}
L 4 -80 180 80 180 {}
L 4 -80 -180 -80 180 {}
L 4 80 -180 80 180 {}
B 5 -102.5 -162.5 -97.5 -157.5 {name=INP dir=in}
L 4 -100 -160 -80 -160 {}
T {INP} -75 -166 0 0 0.2 0.2 {}
B 5 -102.5 -142.5 -97.5 -137.5 {name=INN dir=in}
L 4 -100 -140 -80 -140 {}
T {INN} -75 -146 0 0 0.2 0.2 {}
B 5 97.5 -162.5 102.5 -157.5 {name=OUTP dir=out}
L 4 80 -160 100 -160 {}
T {OUTP} 75 -166 0 1 0.2 0.2 {}
B 5 97.5 -142.5 102.5 -137.5 {name=OUTN dir=out}
L 4 80 -140 100 -140 {}
T {OUTN} 75 -146 0 1 0.2 0.2 {}
B 5 -102.5 -122.5 -97.5 -117.5 {name=VCM dir=inout}
L 4 -100 -120 -80 -120 {}
T {VCM} -75 -126 0 0 0.2 0.2 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=IBIAS dir=inout}
L 4 -100 -100 -80 -100 {}
T {IBIAS} -75 -106 0 0 0.2 0.2 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=P1 dir=in}
L 4 -100 -80 -80 -80 {}
T {P1} -75 -86 0 0 0.2 0.2 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=P1B dir=in}
L 4 -100 -60 -80 -60 {}
T {P1B} -75 -66 0 0 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=P2 dir=in}
L 4 -100 -40 -80 -40 {}
T {P2} -75 -46 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=P2B dir=in}
L 4 -100 -20 -80 -20 {}
T {P2B} -75 -26 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=CMC dir=inout}
L 4 -100 0 -80 0 {}
T {CMC} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=CMG dir=inout}
L 4 -100 20 -80 20 {}
T {CMG} -75 14 0 0 0.2 0.2 {}
B 5 -22.5 -202.5 -17.5 -197.5 {name=VDDA dir=inout}
L 4 -20 -200 -20 -180 {}
T {VDDA} -30 -178 0 0 0.2 0.2 {}
B 5 -22.5 197.5 -17.5 202.5 {name=VSS dir=inout}
L 4 -20 180 -20 200 {}
T {VSS} -30 164 0 0 0.2 0.2 {}
T {@symname} -75 -200 0 0 0.25 0.25 {}
T {@name} -75 184 0 0 0.25 0.25 {}
