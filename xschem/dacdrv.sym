v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -90 80 -90 {}
L 4 -80 90 80 90 {}
L 4 -80 -90 -80 90 {}
L 4 80 -90 80 90 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=D dir=in}
L 4 -100 -70 -80 -70 {}
T {D} -75 -76 0 0 0.2 0.2 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=DB dir=in}
L 4 -100 -50 -80 -50 {}
T {DB} -75 -56 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=P1A dir=in}
L 4 -100 30 -80 30 {}
T {P1A} -75 24 0 0 0.2 0.2 {}
B 5 -102.5 47.5 -97.5 52.5 {name=P2A dir=in}
L 4 -100 50 -80 50 {}
T {P2A} -75 44 0 0 0.2 0.2 {}
B 5 97.5 -72.5 102.5 -67.5 {name=R1A_P dir=out}
L 4 80 -70 100 -70 {}
T {R1A_P} 75 -76 0 1 0.2 0.2 {}
B 5 97.5 -52.5 102.5 -47.5 {name=R1A_N dir=out}
L 4 80 -50 100 -50 {}
T {R1A_N} 75 -56 0 1 0.2 0.2 {}
B 5 97.5 -32.5 102.5 -27.5 {name=R1B_P dir=out}
L 4 80 -30 100 -30 {}
T {R1B_P} 75 -36 0 1 0.2 0.2 {}
B 5 97.5 -12.5 102.5 -7.5 {name=R1B_N dir=out}
L 4 80 -10 100 -10 {}
T {R1B_N} 75 -16 0 1 0.2 0.2 {}
B 5 97.5 7.5 102.5 12.5 {name=R2A_P dir=out}
L 4 80 10 100 10 {}
T {R2A_P} 75 4 0 1 0.2 0.2 {}
B 5 97.5 27.5 102.5 32.5 {name=R2A_N dir=out}
L 4 80 30 100 30 {}
T {R2A_N} 75 24 0 1 0.2 0.2 {}
B 5 97.5 47.5 102.5 52.5 {name=R2B_P dir=out}
L 4 80 50 100 50 {}
T {R2B_P} 75 44 0 1 0.2 0.2 {}
B 5 97.5 67.5 102.5 72.5 {name=R2B_N dir=out}
L 4 80 70 100 70 {}
T {R2B_N} 75 64 0 1 0.2 0.2 {}
B 5 -22.5 -112.5 -17.5 -107.5 {name=VDDD dir=inout}
L 4 -20 -110 -20 -90 {}
T {VDDD} -30 -88 0 0 0.2 0.2 {}
B 5 -2.5 107.5 2.5 112.5 {name=VSS dir=inout}
L 4 0 90 0 110 {}
T {VSS} -10 74 0 0 0.2 0.2 {}
T {@symname} -80 -140 0 0 0.25 0.25 {}
T {@name} -80 115 0 0 0.25 0.25 {}
