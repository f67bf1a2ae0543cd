v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -800 -400 0 0 {name=p1 lab=IBIAS}
C {iopin.sym} -800 -360 0 0 {name=p2 lab=IB1}
C {iopin.sym} -800 -320 0 0 {name=p3 lab=IB2}
C {iopin.sym} -800 -280 0 0 {name=p4 lab=VDDA}
C {iopin.sym} -800 -240 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -400 -400 0 0 {name=MD L=2 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 -430 0 0 {name=l1 lab=IBIAS}
C {lab_pin.sym} -380 -370 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} -420 -400 0 0 {name=l3 lab=IBIAS}
C {lab_pin.sym} -380 -400 0 0 {name=l4 lab=VSS}
T {input diode for the 20 uA from the pin, long for matching} -350 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -400 0 0 {name=M1 L=2 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -430 0 0 {name=l5 lab=IB1}
C {lab_pin.sym} 20 -370 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} -20 -400 0 0 {name=l7 lab=IBIAS}
C {lab_pin.sym} 20 -400 0 0 {name=l8 lab=VSS}
T {half: 10 uA sunk from OTA1} 50 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -400 0 0 {name=M2 L=2 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -430 0 0 {name=l9 lab=IB2}
C {lab_pin.sym} 420 -370 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 380 -400 0 0 {name=l11 lab=IBIAS}
C {lab_pin.sym} 420 -400 0 0 {name=l12 lab=VSS}
T {half: 10 uA sunk from OTA2} 450 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -400 0 0 {name=CF model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 -430 0 0 {name=l13 lab=IBIAS}
C {lab_pin.sym} 800 -370 0 0 {name=l14 lab=VSS}
T {filter on the mirror gate} 850 -410 0 0 0.2 0.2 {}
