v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -300 0 0 {name=p1 lab=A}
C {iopin.sym} -600 -260 0 0 {name=p2 lab=B}
C {ipin.sym} -600 -220 0 0 {name=p3 lab=EN}
C {iopin.sym} -600 -180 0 0 {name=p4 lab=VDDA}
C {iopin.sym} -600 -140 0 0 {name=p5 lab=VSS}
T {switch} 0 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -300 0 0 {name=MS L=0.15 W=8 nf=2 mult=1 ad=1.16 pd=8.58 as=2.32 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l1 lab=A}
C {lab_pin.sym} 20 -270 0 0 {name=l2 lab=B}
C {lab_pin.sym} -20 -300 0 0 {name=l3 lab=GATE}
C {lab_pin.sym} 20 -300 0 0 {name=l4 lab=VSS}
T {LVT for overdrive at 1.4 V. Gate to body reaches A + VDDA (3.2 V at ff_hot) while on, but the inverted channel keeps the oxide at about VDDA} 50 -310 0 0 0.2 0.2 {}
T {bootstrap capacitor} 0 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -100 0 0 {name=CB model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -130 0 0 {name=l5 lab=TOP}
C {lab_pin.sym} 0 -70 0 0 {name=l6 lab=BOT}
T {300 fF. Charge sharing with GATE and TOP parasitics must leave at least 0.85 VDDA at ff_hot} 50 -110 0 0 0.2 0.2 {}
T {charge while EN low} 0 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 80 0 0 {name=MC L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 50 0 0 {name=l7 lab=VDDA}
C {lab_pin.sym} 20 110 0 0 {name=l8 lab=TOP}
C {lab_pin.sym} -20 80 0 0 {name=l9 lab=GATE}
C {lab_pin.sym} 20 80 0 0 {name=l10 lab=TOP}
T {well on TOP, which rises above VDDA} 50 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MD L=0.15 W=3 nf=1 mult=1 ad=0.87 pd=6.58 as=0.87 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l11 lab=BOT}
C {lab_pin.sym} 20 230 0 0 {name=l12 lab=VSS}
T {W=3 pulls BOT down against MA at turn-off, since with A near VDDA MK has almost no gate drive until BOT falls. A wider MD raises the gate-source overshoot on MA} 50 190 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 200 0 0 {name=l13 lab=ENB}
C {lab_pin.sym} 20 200 0 0 {name=l14 lab=VSS}
T {connect across A and GATE while EN high} 500 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -300 0 0 {name=MP L=0.15 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -330 0 0 {name=l15 lab=TOP}
C {lab_pin.sym} 520 -270 0 0 {name=l16 lab=GATE}
C {lab_pin.sym} 480 -300 0 0 {name=l17 lab=SEL}
C {lab_pin.sym} 520 -300 0 0 {name=l18 lab=TOP}
T {sets the turn-on time} 550 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -180 0 0 {name=MA L=0.3 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -210 0 0 {name=l19 lab=A}
C {lab_pin.sym} 520 -150 0 0 {name=l20 lab=BOT}
C {lab_pin.sym} 480 -180 0 0 {name=l21 lab=GATE}
C {lab_pin.sym} 520 -180 0 0 {name=l22 lab=VSS}
T {gate to body beyond VDDA while on, as for MS. Weak on purpose: at turn-off it joins A to BOT until GATE is low, and with A near VDDA MK only pulls GATE down once MD has started on BOT, so its current is what A loses. At turn-on it only has to lift BOT, about 0.5 ns slower} 550 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 60 0 0 {name=MT L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 30 0 0 {name=l27 lab=SEL}
C {lab_pin.sym} 520 90 0 0 {name=l28 lab=BOT}
C {lab_pin.sym} 480 60 0 0 {name=l29 lab=EN}
C {lab_pin.sym} 520 60 0 0 {name=l30 lab=VSS}
T {ties SEL to BOT to hold the gate stress on MP at the cap voltage. Above VDDA - VT, SEL floats a little below BOT} 550 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 180 0 0 {name=MU L=0.15 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 150 0 0 {name=l31 lab=VDDA}
C {lab_pin.sym} 520 210 0 0 {name=l32 lab=SEL}
C {lab_pin.sym} 480 180 0 0 {name=l33 lab=EN}
C {lab_pin.sym} 520 180 0 0 {name=l34 lab=VDDA}
T {W=4 so that SEL rises and turns MP off and MK on before MD starts on BOT} 550 170 0 0 0.2 0.2 {}
T {turn off} 1000 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -300 0 0 {name=MK L=0.15 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -330 0 0 {name=l35 lab=GATE}
C {lab_pin.sym} 1020 -270 0 0 {name=l36 lab=BOT}
C {lab_pin.sym} 980 -300 0 0 {name=l37 lab=SEL}
C {lab_pin.sym} 1020 -300 0 0 {name=l38 lab=VSS}
T {discharges GATE into BOT. While on it holds only the cap voltage and needs no cascode, because SEL sits at or below BOT. W=8 so that GATE follows BOT down at once and MA turns off early} 1050 -310 0 0 0.2 0.2 {}
T {enable inverter} 1000 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 20 0 0 {name=MIP L=0.3 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -10 0 0 {name=l43 lab=VDDA}
C {lab_pin.sym} 1020 50 0 0 {name=l44 lab=ENB}
C {lab_pin.sym} 980 20 0 0 {name=l45 lab=EN}
C {lab_pin.sym} 1020 20 0 0 {name=l46 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1000 140 0 0 {name=MIN L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 110 0 0 {name=l47 lab=ENB}
C {lab_pin.sym} 1020 170 0 0 {name=l48 lab=VSS}
C {lab_pin.sym} 980 140 0 0 {name=l49 lab=EN}
C {lab_pin.sym} 1020 140 0 0 {name=l50 lab=VSS}
T {MIP weak (W=0.42, L=0.3) so that ENB rises slowly and MD starts on BOT after SEL is up. The strong MU and the slow MD remove the turn-off dip for A up to about 1 V; above that the weak MA limits it} 1050 60 0 0 0.2 0.2 {}
