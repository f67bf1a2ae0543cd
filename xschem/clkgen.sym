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
B 5 -102.5 -162.5 -97.5 -157.5 {name=CLK dir=in}
L 4 -100 -160 -80 -160 {}
T {CLK} -75 -166 0 0 0.2 0.2 {}
B 5 -102.5 -142.5 -97.5 -137.5 {name=RST dir=in}
L 4 -100 -140 -80 -140 {}
T {RST} -75 -146 0 0 0.2 0.2 {}
B 5 97.5 -162.5 102.5 -157.5 {name=P1 dir=out}
L 4 80 -160 100 -160 {}
T {P1} 75 -166 0 1 0.2 0.2 {}
B 5 97.5 -142.5 102.5 -137.5 {name=P1B dir=out}
L 4 80 -140 100 -140 {}
T {P1B} 75 -146 0 1 0.2 0.2 {}
B 5 97.5 -122.5 102.5 -117.5 {name=P2 dir=out}
L 4 80 -120 100 -120 {}
T {P2} 75 -126 0 1 0.2 0.2 {}
B 5 97.5 -102.5 102.5 -97.5 {name=P2B dir=out}
L 4 80 -100 100 -100 {}
T {P2B} 75 -106 0 1 0.2 0.2 {}
B 5 97.5 -82.5 102.5 -77.5 {name=P1A dir=out}
L 4 80 -80 100 -80 {}
T {P1A} 75 -86 0 1 0.2 0.2 {}
B 5 97.5 -62.5 102.5 -57.5 {name=P2A dir=out}
L 4 80 -60 100 -60 {}
T {P2A} 75 -66 0 1 0.2 0.2 {}
B 5 97.5 -42.5 102.5 -37.5 {name=P1S dir=out}
L 4 80 -40 100 -40 {}
T {P1S} 75 -46 0 1 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=P1X dir=out}
L 4 80 -20 100 -20 {}
T {P1X} 75 -26 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=P2S dir=out}
L 4 80 0 100 0 {}
T {P2S} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=P2X dir=out}
L 4 80 20 100 20 {}
T {P2X} 75 14 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=P1AS dir=out}
L 4 80 40 100 40 {}
T {P1AS} 75 34 0 1 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=P1AX dir=out}
L 4 80 60 100 60 {}
T {P1AX} 75 54 0 1 0.2 0.2 {}
B 5 97.5 77.5 102.5 82.5 {name=P2AS dir=out}
L 4 80 80 100 80 {}
T {P2AS} 75 74 0 1 0.2 0.2 {}
B 5 97.5 97.5 102.5 102.5 {name=P2AX dir=out}
L 4 80 100 100 100 {}
T {P2AX} 75 94 0 1 0.2 0.2 {}
B 5 97.5 117.5 102.5 122.5 {name=STROBE dir=out}
L 4 80 120 100 120 {}
T {STROBE} 75 114 0 1 0.2 0.2 {}
B 5 97.5 137.5 102.5 142.5 {name=RSTA dir=out}
L 4 80 140 100 140 {}
T {RSTA} 75 134 0 1 0.2 0.2 {}
B 5 97.5 157.5 102.5 162.5 {name=RSTB dir=out}
L 4 80 160 100 160 {}
T {RSTB} 75 154 0 1 0.2 0.2 {}
B 5 -22.5 -202.5 -17.5 -197.5 {name=VDDD dir=inout}
L 4 -20 -200 -20 -180 {}
T {VDDD} -30 -178 0 0 0.2 0.2 {}
B 5 -2.5 197.5 2.5 202.5 {name=VSS dir=inout}
L 4 0 180 0 200 {}
T {VSS} -10 164 0 0 0.2 0.2 {}
T {@symname} -80 -230 0 0 0.25 0.25 {}
T {@name} -80 205 0 0 0.25 0.25 {}
