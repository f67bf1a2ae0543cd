v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -700 -300 0 0 {name=p1 lab=INP}
C {ipin.sym} -700 -260 0 0 {name=p2 lab=INN}
C {ipin.sym} -700 -220 0 0 {name=p3 lab=STROBE}
C {opin.sym} -700 -180 0 0 {name=p4 lab=D}
C {opin.sym} -700 -140 0 0 {name=p5 lab=DB}
C {iopin.sym} -700 -100 0 0 {name=p6 lab=VDDD}
C {iopin.sym} -700 -60 0 0 {name=p7 lab=VSS}
T {StrongARM latch} 0 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MTAIL L=0.15 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l1 lab=TAIL}
C {lab_pin.sym} 20 330 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} -20 300 0 0 {name=l3 lab=STROBE}
C {lab_pin.sym} 20 300 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -200 160 0 0 {name=MI1 L=0.4 W=8 nf=2 mult=1 ad=1.16 pd=8.58 as=2.32 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 130 0 0 {name=l5 lab=DI1}
C {lab_pin.sym} -180 190 0 0 {name=l6 lab=TAIL}
C {lab_pin.sym} -220 160 0 0 {name=l7 lab=INP}
C {lab_pin.sym} -180 160 0 0 {name=l8 lab=VSS}
T {3.2 um2 for about 2.5 mV offset sigma. 6 to 27 fF at each input} -150 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 160 0 0 {name=MI2 L=0.4 W=8 nf=2 mult=1 ad=1.16 pd=8.58 as=2.32 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 130 0 0 {name=l9 lab=DI2}
C {lab_pin.sym} 220 190 0 0 {name=l10 lab=TAIL}
C {lab_pin.sym} 180 160 0 0 {name=l11 lab=INN}
C {lab_pin.sym} 220 160 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -200 20 0 0 {name=MN1 L=0.3 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -10 0 0 {name=l13 lab=OA}
C {lab_pin.sym} -180 50 0 0 {name=l14 lab=DI1}
C {lab_pin.sym} -220 20 0 0 {name=l15 lab=OB}
C {lab_pin.sym} -180 20 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 20 0 0 {name=MN2 L=0.3 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -10 0 0 {name=l17 lab=OB}
C {lab_pin.sym} 220 50 0 0 {name=l18 lab=DI2}
C {lab_pin.sym} 180 20 0 0 {name=l19 lab=OA}
C {lab_pin.sym} 220 20 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -200 -120 0 0 {name=MP1 L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -150 0 0 {name=l21 lab=VDDD}
C {lab_pin.sym} -180 -90 0 0 {name=l22 lab=OA}
C {lab_pin.sym} -220 -120 0 0 {name=l23 lab=OB}
C {lab_pin.sym} -180 -120 0 0 {name=l24 lab=VDDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 -120 0 0 {name=MP2 L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -150 0 0 {name=l25 lab=VDDD}
C {lab_pin.sym} 220 -90 0 0 {name=l26 lab=OB}
C {lab_pin.sym} 180 -120 0 0 {name=l27 lab=OA}
C {lab_pin.sym} 220 -120 0 0 {name=l28 lab=VDDD}
T {reset while STROBE low} -700 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -600 -400 0 0 {name=MR1 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 -430 0 0 {name=l29 lab=VDDD}
C {lab_pin.sym} -580 -370 0 0 {name=l30 lab=OA}
C {lab_pin.sym} -620 -400 0 0 {name=l31 lab=STROBE}
C {lab_pin.sym} -580 -400 0 0 {name=l32 lab=VDDD}
C {sky130_fd_pr/pfet_01v8.sym} -600 -280 0 0 {name=MR2 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 -310 0 0 {name=l33 lab=VDDD}
C {lab_pin.sym} -580 -250 0 0 {name=l34 lab=OB}
C {lab_pin.sym} -620 -280 0 0 {name=l35 lab=STROBE}
C {lab_pin.sym} -580 -280 0 0 {name=l36 lab=VDDD}
C {sky130_fd_pr/pfet_01v8.sym} -600 -160 0 0 {name=MR3 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 -190 0 0 {name=l37 lab=VDDD}
C {lab_pin.sym} -580 -130 0 0 {name=l38 lab=DI1}
C {lab_pin.sym} -620 -160 0 0 {name=l39 lab=STROBE}
C {lab_pin.sym} -580 -160 0 0 {name=l40 lab=VDDD}
T {precharging DI1 and DI2 clears the last decision, so no memory} -550 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -600 -40 0 0 {name=MR4 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 -70 0 0 {name=l41 lab=VDDD}
C {lab_pin.sym} -580 -10 0 0 {name=l42 lab=DI2}
C {lab_pin.sym} -620 -40 0 0 {name=l43 lab=STROBE}
C {lab_pin.sym} -580 -40 0 0 {name=l44 lab=VDDD}
T {output inverters} 700 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -400 0 0 {name=MBP1 L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -430 0 0 {name=l45 lab=VDDD}
C {lab_pin.sym} 720 -370 0 0 {name=l46 lab=SETN}
C {lab_pin.sym} 680 -400 0 0 {name=l47 lab=OA}
C {lab_pin.sym} 720 -400 0 0 {name=l48 lab=VDDD}
T {OA and OB see equal loads whatever the latch holds. NAND inputs straight on OA and OB gave hysteresis above 1 mV} 750 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -280 0 0 {name=MBN1 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -310 0 0 {name=l49 lab=SETN}
C {lab_pin.sym} 720 -250 0 0 {name=l50 lab=VSS}
C {lab_pin.sym} 680 -280 0 0 {name=l51 lab=OA}
C {lab_pin.sym} 720 -280 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 700 -160 0 0 {name=MBP2 L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -190 0 0 {name=l53 lab=VDDD}
C {lab_pin.sym} 720 -130 0 0 {name=l54 lab=RSTN}
C {lab_pin.sym} 680 -160 0 0 {name=l55 lab=OB}
C {lab_pin.sym} 720 -160 0 0 {name=l56 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 -40 0 0 {name=MBN2 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -70 0 0 {name=l57 lab=RSTN}
C {lab_pin.sym} 720 -10 0 0 {name=l58 lab=VSS}
C {lab_pin.sym} 680 -40 0 0 {name=l59 lab=OB}
C {lab_pin.sym} 720 -40 0 0 {name=l60 lab=VSS}
T {NOR SR latch. OA low sets D} 1200 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -400 0 0 {name=MSP1 L=0.15 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -430 0 0 {name=l61 lab=VDDD}
C {lab_pin.sym} 1220 -370 0 0 {name=l62 lab=PA}
C {lab_pin.sym} 1180 -400 0 0 {name=l63 lab=RSTN}
C {lab_pin.sym} 1220 -400 0 0 {name=l64 lab=VDDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -280 0 0 {name=MSP2 L=0.15 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -310 0 0 {name=l65 lab=PA}
C {lab_pin.sym} 1220 -250 0 0 {name=l66 lab=D}
C {lab_pin.sym} 1180 -280 0 0 {name=l67 lab=DB}
C {lab_pin.sym} 1220 -280 0 0 {name=l68 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -160 0 0 {name=MSN1 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -190 0 0 {name=l69 lab=D}
C {lab_pin.sym} 1220 -130 0 0 {name=l70 lab=VSS}
C {lab_pin.sym} 1180 -160 0 0 {name=l71 lab=RSTN}
C {lab_pin.sym} 1220 -160 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -40 0 0 {name=MSN2 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -70 0 0 {name=l73 lab=D}
C {lab_pin.sym} 1220 -10 0 0 {name=l74 lab=VSS}
C {lab_pin.sym} 1180 -40 0 0 {name=l75 lab=DB}
C {lab_pin.sym} 1220 -40 0 0 {name=l76 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -400 0 0 {name=MSP3 L=0.15 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -430 0 0 {name=l77 lab=VDDD}
C {lab_pin.sym} 1620 -370 0 0 {name=l78 lab=PB}
C {lab_pin.sym} 1580 -400 0 0 {name=l79 lab=SETN}
C {lab_pin.sym} 1620 -400 0 0 {name=l80 lab=VDDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -280 0 0 {name=MSP4 L=0.15 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -310 0 0 {name=l81 lab=PB}
C {lab_pin.sym} 1620 -250 0 0 {name=l82 lab=DB}
C {lab_pin.sym} 1580 -280 0 0 {name=l83 lab=D}
C {lab_pin.sym} 1620 -280 0 0 {name=l84 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -160 0 0 {name=MSN3 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -190 0 0 {name=l85 lab=DB}
C {lab_pin.sym} 1620 -130 0 0 {name=l86 lab=VSS}
C {lab_pin.sym} 1580 -160 0 0 {name=l87 lab=SETN}
C {lab_pin.sym} 1620 -160 0 0 {name=l88 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -40 0 0 {name=MSN4 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -70 0 0 {name=l89 lab=DB}
C {lab_pin.sym} 1620 -10 0 0 {name=l90 lab=VSS}
C {lab_pin.sym} 1580 -40 0 0 {name=l91 lab=D}
C {lab_pin.sym} 1620 -40 0 0 {name=l92 lab=VSS}
