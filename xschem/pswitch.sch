v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=A}
C {iopin.sym} -400 -160 0 0 {name=p2 lab=B}
C {ipin.sym} -400 -120 0 0 {name=p3 lab=EN}
C {iopin.sym} -400 -80 0 0 {name=p4 lab=VDDA}
C {iopin.sym} -400 -40 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP L=0.15 W=30 nf=3 mult=1 ad=5.8 pd=41.16 as=5.8 ps=41.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=A}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=B}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=ENB}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDDA}
T {30 um, about 300 ohm at ss_cold as MN has at VCMI. Holes and 1.3 V of drive} 50 -10 0 0 0.2 0.2 {}
T {enable inverter} 0 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MIP L=0.15 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l5 lab=VDDA}
C {lab_pin.sym} 20 230 0 0 {name=l6 lab=ENB}
C {lab_pin.sym} -20 200 0 0 {name=l7 lab=EN}
C {lab_pin.sym} 20 200 0 0 {name=l8 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=MIN L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l9 lab=ENB}
C {lab_pin.sym} 20 350 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} -20 320 0 0 {name=l11 lab=EN}
C {lab_pin.sym} 20 320 0 0 {name=l12 lab=VSS}
