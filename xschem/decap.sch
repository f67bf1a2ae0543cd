v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -500 -300 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -500 -260 0 0 {name=p2 lab=VDDD}
C {iopin.sym} -500 -220 0 0 {name=p3 lab=VREFP}
C {iopin.sym} -500 -180 0 0 {name=p4 lab=VREFN}
C {iopin.sym} -500 -140 0 0 {name=p5 lab=VCM}
C {iopin.sym} -500 -100 0 0 {name=p6 lab=VCMI}
C {iopin.sym} -500 -60 0 0 {name=p7 lab=VSS}
T {inversion NMOS at 1.3 V and above} 0 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=MA L=10 W=10 nf=1 mult=26 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l1 lab=VSS}
C {lab_pin.sym} 20 -270 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} -20 -300 0 0 {name=l3 lab=VDDA}
C {lab_pin.sym} 20 -300 0 0 {name=l4 lab=VSS}
T {20 pF. 2600 um2} 50 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -150 0 0 {name=MD L=10 W=10 nf=1 mult=26 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -180 0 0 {name=l5 lab=VSS}
C {lab_pin.sym} 20 -120 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} -20 -150 0 0 {name=l7 lab=VDDD}
C {lab_pin.sym} 20 -150 0 0 {name=l8 lab=VSS}
T {20 pF. 2600 um2} 50 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MRP L=10 W=10 nf=1 mult=13 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l9 lab=VSS}
C {lab_pin.sym} 20 30 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l11 lab=VREFP}
C {lab_pin.sym} 20 0 0 0 {name=l12 lab=VSS}
T {10 pF. 1300 um2} 50 -10 0 0 0.2 0.2 {}
T {accumulation PMOS with its well on VSS below 1 V} 600 -420 0 0 0.2 0.2 {}
T {An NMOS is near threshold at these levels. A PMOS gate on VDDA would couple the supply in} 600 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=MRN L=10 W=10 nf=1 mult=14 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -330 0 0 {name=l13 lab=VSS}
C {lab_pin.sym} 620 -270 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 580 -300 0 0 {name=l15 lab=VREFN}
C {lab_pin.sym} 620 -300 0 0 {name=l16 lab=VSS}
T {10 pF. 1400 um2} 650 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -150 0 0 {name=MCM L=10 W=10 nf=1 mult=7 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -180 0 0 {name=l17 lab=VSS}
C {lab_pin.sym} 620 -120 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 580 -150 0 0 {name=l19 lab=VCM}
C {lab_pin.sym} 620 -150 0 0 {name=l20 lab=VSS}
T {5.6 pF. 700 um2} 650 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MCI L=10 W=10 nf=1 mult=7 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l21 lab=VSS}
C {lab_pin.sym} 620 30 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 580 0 0 0 {name=l23 lab=VCMI}
C {lab_pin.sym} 620 0 0 0 {name=l24 lab=VSS}
T {4.9 pF. 700 um2} 650 -10 0 0 0.2 0.2 {}
