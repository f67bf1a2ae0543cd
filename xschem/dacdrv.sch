v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -360 0 0 {name=p1 lab=D}
C {ipin.sym} -400 -320 0 0 {name=p2 lab=DB}
C {ipin.sym} -400 -280 0 0 {name=p3 lab=P1A}
C {ipin.sym} -400 -240 0 0 {name=p4 lab=P2A}
C {opin.sym} -400 -200 0 0 {name=p5 lab=R1A_P}
C {opin.sym} -400 -160 0 0 {name=p6 lab=R1A_N}
C {opin.sym} -400 -120 0 0 {name=p7 lab=R1B_P}
C {opin.sym} -400 -80 0 0 {name=p8 lab=R1B_N}
C {opin.sym} -400 -40 0 0 {name=p9 lab=R2A_P}
C {opin.sym} -400 0 0 0 {name=p10 lab=R2A_N}
C {opin.sym} -400 40 0 0 {name=p11 lab=R2B_P}
C {opin.sym} -400 80 0 0 {name=p12 lab=R2B_N}
C {iopin.sym} -400 120 0 0 {name=p13 lab=VDDD}
C {iopin.sym} -400 160 0 0 {name=p14 lab=VSS}
T {advanced phase complements for the latches and the enable gates} 640 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M1 L=0.15 W=1.5 nf=1 mult=1 ad=0.435 pd=3.58 as=0.435 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l1 lab=P1AN}
C {lab_pin.sym} 620 30 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} 580 0 0 0 {name=l3 lab=P1A}
C {lab_pin.sym} 620 0 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 860 0 0 0 {name=M2 L=0.15 W=3 nf=1 mult=1 ad=0.87 pd=6.58 as=0.87 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 -30 0 0 {name=l5 lab=VDDD}
C {lab_pin.sym} 880 30 0 0 {name=l6 lab=P1AN}
C {lab_pin.sym} 840 0 0 0 {name=l7 lab=P1A}
C {lab_pin.sym} 880 0 0 0 {name=l8 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 1120 0 0 0 {name=M3 L=0.15 W=1.5 nf=1 mult=1 ad=0.435 pd=3.58 as=0.435 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 -30 0 0 {name=l9 lab=P2AN}
C {lab_pin.sym} 1140 30 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 1100 0 0 0 {name=l11 lab=P2A}
C {lab_pin.sym} 1140 0 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1380 0 0 0 {name=M4 L=0.15 W=3 nf=1 mult=1 ad=0.87 pd=6.58 as=0.87 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 0 {name=l13 lab=VDDD}
C {lab_pin.sym} 1400 30 0 0 {name=l14 lab=P2AN}
C {lab_pin.sym} 1360 0 0 0 {name=l15 lab=P2A}
C {lab_pin.sym} 1400 0 0 0 {name=l16 lab=VDDD}
T {v[n-2] for path A: D in P2A, closed before the strobe can move D} 640 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l17 lab=XA2}
C {lab_pin.sym} 620 330 0 0 {name=l18 lab=D}
C {lab_pin.sym} 580 300 0 0 {name=l19 lab=P2A}
C {lab_pin.sym} 620 300 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 860 300 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 270 0 0 {name=l21 lab=D}
C {lab_pin.sym} 880 330 0 0 {name=l22 lab=XA2}
C {lab_pin.sym} 840 300 0 0 {name=l23 lab=P2AN}
C {lab_pin.sym} 880 300 0 0 {name=l24 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 1120 300 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 270 0 0 {name=l25 lab=YA2}
C {lab_pin.sym} 1140 330 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} 1100 300 0 0 {name=l27 lab=XA2}
C {lab_pin.sym} 1140 300 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1380 300 0 0 {name=M8 L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 270 0 0 {name=l29 lab=VDDD}
C {lab_pin.sym} 1400 330 0 0 {name=l30 lab=YA2}
C {lab_pin.sym} 1360 300 0 0 {name=l31 lab=XA2}
C {lab_pin.sym} 1400 300 0 0 {name=l32 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 1640 300 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 270 0 0 {name=l33 lab=ZA2}
C {lab_pin.sym} 1660 330 0 0 {name=l34 lab=VSS}
C {lab_pin.sym} 1620 300 0 0 {name=l35 lab=YA2}
C {lab_pin.sym} 1660 300 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1900 300 0 0 {name=M10 L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 270 0 0 {name=l37 lab=VDDD}
C {lab_pin.sym} 1920 330 0 0 {name=l38 lab=ZA2}
C {lab_pin.sym} 1880 300 0 0 {name=l39 lab=YA2}
C {lab_pin.sym} 1920 300 0 0 {name=l40 lab=VDDD}
T {v[n-2] for path B: DB in P1A, so D and DB carry equal loads} 640 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l41 lab=XB2}
C {lab_pin.sym} 620 630 0 0 {name=l42 lab=DB}
C {lab_pin.sym} 580 600 0 0 {name=l43 lab=P1A}
C {lab_pin.sym} 620 600 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 860 600 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 570 0 0 {name=l45 lab=DB}
C {lab_pin.sym} 880 630 0 0 {name=l46 lab=XB2}
C {lab_pin.sym} 840 600 0 0 {name=l47 lab=P1AN}
C {lab_pin.sym} 880 600 0 0 {name=l48 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 1120 600 0 0 {name=M13 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 570 0 0 {name=l49 lab=YB2}
C {lab_pin.sym} 1140 630 0 0 {name=l50 lab=VSS}
C {lab_pin.sym} 1100 600 0 0 {name=l51 lab=XB2}
C {lab_pin.sym} 1140 600 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1380 600 0 0 {name=M14 L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 570 0 0 {name=l53 lab=VDDD}
C {lab_pin.sym} 1400 630 0 0 {name=l54 lab=YB2}
C {lab_pin.sym} 1360 600 0 0 {name=l55 lab=XB2}
C {lab_pin.sym} 1400 600 0 0 {name=l56 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 1640 600 0 0 {name=M15 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 570 0 0 {name=l57 lab=ZB2}
C {lab_pin.sym} 1660 630 0 0 {name=l58 lab=VSS}
C {lab_pin.sym} 1620 600 0 0 {name=l59 lab=YB2}
C {lab_pin.sym} 1660 600 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1900 600 0 0 {name=M16 L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 570 0 0 {name=l61 lab=VDDD}
C {lab_pin.sym} 1920 630 0 0 {name=l62 lab=ZB2}
C {lab_pin.sym} 1880 600 0 0 {name=l63 lab=YB2}
C {lab_pin.sym} 1920 600 0 0 {name=l64 lab=VDDD}
T {v[n-3] for path A, from path B's v[n-2] in P2A} 640 840 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 900 0 0 {name=M17 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 870 0 0 {name=l65 lab=XA3}
C {lab_pin.sym} 620 930 0 0 {name=l66 lab=YB2}
C {lab_pin.sym} 580 900 0 0 {name=l67 lab=P2A}
C {lab_pin.sym} 620 900 0 0 {name=l68 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 860 900 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 870 0 0 {name=l69 lab=YB2}
C {lab_pin.sym} 880 930 0 0 {name=l70 lab=XA3}
C {lab_pin.sym} 840 900 0 0 {name=l71 lab=P2AN}
C {lab_pin.sym} 880 900 0 0 {name=l72 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 1120 900 0 0 {name=M19 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 870 0 0 {name=l73 lab=YA3}
C {lab_pin.sym} 1140 930 0 0 {name=l74 lab=VSS}
C {lab_pin.sym} 1100 900 0 0 {name=l75 lab=XA3}
C {lab_pin.sym} 1140 900 0 0 {name=l76 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1380 900 0 0 {name=M20 L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 870 0 0 {name=l77 lab=VDDD}
C {lab_pin.sym} 1400 930 0 0 {name=l78 lab=YA3}
C {lab_pin.sym} 1360 900 0 0 {name=l79 lab=XA3}
C {lab_pin.sym} 1400 900 0 0 {name=l80 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 1640 900 0 0 {name=M21 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 870 0 0 {name=l81 lab=ZA3}
C {lab_pin.sym} 1660 930 0 0 {name=l82 lab=VSS}
C {lab_pin.sym} 1620 900 0 0 {name=l83 lab=YA3}
C {lab_pin.sym} 1660 900 0 0 {name=l84 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1900 900 0 0 {name=M22 L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 870 0 0 {name=l85 lab=VDDD}
C {lab_pin.sym} 1920 930 0 0 {name=l86 lab=ZA3}
C {lab_pin.sym} 1880 900 0 0 {name=l87 lab=YA3}
C {lab_pin.sym} 1920 900 0 0 {name=l88 lab=VDDD}
T {v[n-3] for path B, from path A's v[n-2] in P1A} 640 1140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1200 0 0 {name=M23 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1170 0 0 {name=l89 lab=XB3}
C {lab_pin.sym} 620 1230 0 0 {name=l90 lab=ZA2}
C {lab_pin.sym} 580 1200 0 0 {name=l91 lab=P1A}
C {lab_pin.sym} 620 1200 0 0 {name=l92 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 860 1200 0 0 {name=M24 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 1170 0 0 {name=l93 lab=ZA2}
C {lab_pin.sym} 880 1230 0 0 {name=l94 lab=XB3}
C {lab_pin.sym} 840 1200 0 0 {name=l95 lab=P1AN}
C {lab_pin.sym} 880 1200 0 0 {name=l96 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 1120 1200 0 0 {name=M25 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 1170 0 0 {name=l97 lab=YB3}
C {lab_pin.sym} 1140 1230 0 0 {name=l98 lab=VSS}
C {lab_pin.sym} 1100 1200 0 0 {name=l99 lab=XB3}
C {lab_pin.sym} 1140 1200 0 0 {name=l100 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1380 1200 0 0 {name=M26 L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 1170 0 0 {name=l101 lab=VDDD}
C {lab_pin.sym} 1400 1230 0 0 {name=l102 lab=YB3}
C {lab_pin.sym} 1360 1200 0 0 {name=l103 lab=XB3}
C {lab_pin.sym} 1400 1200 0 0 {name=l104 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 1640 1200 0 0 {name=M27 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 1170 0 0 {name=l105 lab=ZB3}
C {lab_pin.sym} 1660 1230 0 0 {name=l106 lab=VSS}
C {lab_pin.sym} 1620 1200 0 0 {name=l107 lab=YB3}
C {lab_pin.sym} 1660 1200 0 0 {name=l108 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1900 1200 0 0 {name=M28 L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 1170 0 0 {name=l109 lab=VDDD}
C {lab_pin.sym} 1920 1230 0 0 {name=l110 lab=ZB3}
C {lab_pin.sym} 1880 1200 0 0 {name=l111 lab=YB3}
C {lab_pin.sym} 1920 1200 0 0 {name=l112 lab=VDDD}
T {enables: pass the held level in the advanced phase, pulled low outside it; one nswitch and one pswitch inverter, about 62 fF each} 640 1440 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1500 0 0 {name=M29 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1470 0 0 {name=l113 lab=R2A_P}
C {lab_pin.sym} 620 1530 0 0 {name=l114 lab=ZA2}
C {lab_pin.sym} 580 1500 0 0 {name=l115 lab=P1A}
C {lab_pin.sym} 620 1500 0 0 {name=l116 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 860 1500 0 0 {name=M30 L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 1470 0 0 {name=l117 lab=ZA2}
C {lab_pin.sym} 880 1530 0 0 {name=l118 lab=R2A_P}
C {lab_pin.sym} 840 1500 0 0 {name=l119 lab=P1AN}
C {lab_pin.sym} 880 1500 0 0 {name=l120 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 1120 1500 0 0 {name=M31 L=0.15 W=1.5 nf=1 mult=1 ad=0.435 pd=3.58 as=0.435 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 1470 0 0 {name=l121 lab=R2A_P}
C {lab_pin.sym} 1140 1530 0 0 {name=l122 lab=VSS}
C {lab_pin.sym} 1100 1500 0 0 {name=l123 lab=P1AN}
C {lab_pin.sym} 1140 1500 0 0 {name=l124 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1380 1500 0 0 {name=M32 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 1470 0 0 {name=l125 lab=R2A_N}
C {lab_pin.sym} 1400 1530 0 0 {name=l126 lab=YA2}
C {lab_pin.sym} 1360 1500 0 0 {name=l127 lab=P1A}
C {lab_pin.sym} 1400 1500 0 0 {name=l128 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1640 1500 0 0 {name=M33 L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 1470 0 0 {name=l129 lab=YA2}
C {lab_pin.sym} 1660 1530 0 0 {name=l130 lab=R2A_N}
C {lab_pin.sym} 1620 1500 0 0 {name=l131 lab=P1AN}
C {lab_pin.sym} 1660 1500 0 0 {name=l132 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 1900 1500 0 0 {name=M34 L=0.15 W=1.5 nf=1 mult=1 ad=0.435 pd=3.58 as=0.435 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 1470 0 0 {name=l133 lab=R2A_N}
C {lab_pin.sym} 1920 1530 0 0 {name=l134 lab=VSS}
C {lab_pin.sym} 1880 1500 0 0 {name=l135 lab=P1AN}
C {lab_pin.sym} 1920 1500 0 0 {name=l136 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2160 1500 0 0 {name=M35 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 1470 0 0 {name=l137 lab=R1A_P}
C {lab_pin.sym} 2180 1530 0 0 {name=l138 lab=ZA3}
C {lab_pin.sym} 2140 1500 0 0 {name=l139 lab=P1A}
C {lab_pin.sym} 2180 1500 0 0 {name=l140 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2420 1500 0 0 {name=M36 L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2440 1470 0 0 {name=l141 lab=ZA3}
C {lab_pin.sym} 2440 1530 0 0 {name=l142 lab=R1A_P}
C {lab_pin.sym} 2400 1500 0 0 {name=l143 lab=P1AN}
C {lab_pin.sym} 2440 1500 0 0 {name=l144 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 1800 0 0 {name=M37 L=0.15 W=1.5 nf=1 mult=1 ad=0.435 pd=3.58 as=0.435 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1770 0 0 {name=l145 lab=R1A_P}
C {lab_pin.sym} 620 1830 0 0 {name=l146 lab=VSS}
C {lab_pin.sym} 580 1800 0 0 {name=l147 lab=P1AN}
C {lab_pin.sym} 620 1800 0 0 {name=l148 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 860 1800 0 0 {name=M38 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 1770 0 0 {name=l149 lab=R1A_N}
C {lab_pin.sym} 880 1830 0 0 {name=l150 lab=YA3}
C {lab_pin.sym} 840 1800 0 0 {name=l151 lab=P1A}
C {lab_pin.sym} 880 1800 0 0 {name=l152 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1120 1800 0 0 {name=M39 L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 1770 0 0 {name=l153 lab=YA3}
C {lab_pin.sym} 1140 1830 0 0 {name=l154 lab=R1A_N}
C {lab_pin.sym} 1100 1800 0 0 {name=l155 lab=P1AN}
C {lab_pin.sym} 1140 1800 0 0 {name=l156 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 1380 1800 0 0 {name=M40 L=0.15 W=1.5 nf=1 mult=1 ad=0.435 pd=3.58 as=0.435 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 1770 0 0 {name=l157 lab=R1A_N}
C {lab_pin.sym} 1400 1830 0 0 {name=l158 lab=VSS}
C {lab_pin.sym} 1360 1800 0 0 {name=l159 lab=P1AN}
C {lab_pin.sym} 1400 1800 0 0 {name=l160 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1640 1800 0 0 {name=M41 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 1770 0 0 {name=l161 lab=R2B_P}
C {lab_pin.sym} 1660 1830 0 0 {name=l162 lab=YB2}
C {lab_pin.sym} 1620 1800 0 0 {name=l163 lab=P2A}
C {lab_pin.sym} 1660 1800 0 0 {name=l164 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1900 1800 0 0 {name=M42 L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 1770 0 0 {name=l165 lab=YB2}
C {lab_pin.sym} 1920 1830 0 0 {name=l166 lab=R2B_P}
C {lab_pin.sym} 1880 1800 0 0 {name=l167 lab=P2AN}
C {lab_pin.sym} 1920 1800 0 0 {name=l168 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 2160 1800 0 0 {name=M43 L=0.15 W=1.5 nf=1 mult=1 ad=0.435 pd=3.58 as=0.435 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 1770 0 0 {name=l169 lab=R2B_P}
C {lab_pin.sym} 2180 1830 0 0 {name=l170 lab=VSS}
C {lab_pin.sym} 2140 1800 0 0 {name=l171 lab=P2AN}
C {lab_pin.sym} 2180 1800 0 0 {name=l172 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2420 1800 0 0 {name=M44 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2440 1770 0 0 {name=l173 lab=R2B_N}
C {lab_pin.sym} 2440 1830 0 0 {name=l174 lab=ZB2}
C {lab_pin.sym} 2400 1800 0 0 {name=l175 lab=P2A}
C {lab_pin.sym} 2440 1800 0 0 {name=l176 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 2100 0 0 {name=M45 L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2070 0 0 {name=l177 lab=ZB2}
C {lab_pin.sym} 620 2130 0 0 {name=l178 lab=R2B_N}
C {lab_pin.sym} 580 2100 0 0 {name=l179 lab=P2AN}
C {lab_pin.sym} 620 2100 0 0 {name=l180 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 860 2100 0 0 {name=M46 L=0.15 W=1.5 nf=1 mult=1 ad=0.435 pd=3.58 as=0.435 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 2070 0 0 {name=l181 lab=R2B_N}
C {lab_pin.sym} 880 2130 0 0 {name=l182 lab=VSS}
C {lab_pin.sym} 840 2100 0 0 {name=l183 lab=P2AN}
C {lab_pin.sym} 880 2100 0 0 {name=l184 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1120 2100 0 0 {name=M47 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 2070 0 0 {name=l185 lab=R1B_P}
C {lab_pin.sym} 1140 2130 0 0 {name=l186 lab=ZB3}
C {lab_pin.sym} 1100 2100 0 0 {name=l187 lab=P2A}
C {lab_pin.sym} 1140 2100 0 0 {name=l188 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1380 2100 0 0 {name=M48 L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 2070 0 0 {name=l189 lab=ZB3}
C {lab_pin.sym} 1400 2130 0 0 {name=l190 lab=R1B_P}
C {lab_pin.sym} 1360 2100 0 0 {name=l191 lab=P2AN}
C {lab_pin.sym} 1400 2100 0 0 {name=l192 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 1640 2100 0 0 {name=M49 L=0.15 W=1.5 nf=1 mult=1 ad=0.435 pd=3.58 as=0.435 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 2070 0 0 {name=l193 lab=R1B_P}
C {lab_pin.sym} 1660 2130 0 0 {name=l194 lab=VSS}
C {lab_pin.sym} 1620 2100 0 0 {name=l195 lab=P2AN}
C {lab_pin.sym} 1660 2100 0 0 {name=l196 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1900 2100 0 0 {name=M50 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 2070 0 0 {name=l197 lab=R1B_N}
C {lab_pin.sym} 1920 2130 0 0 {name=l198 lab=YB3}
C {lab_pin.sym} 1880 2100 0 0 {name=l199 lab=P2A}
C {lab_pin.sym} 1920 2100 0 0 {name=l200 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2160 2100 0 0 {name=M51 L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 2070 0 0 {name=l201 lab=YB3}
C {lab_pin.sym} 2180 2130 0 0 {name=l202 lab=R1B_N}
C {lab_pin.sym} 2140 2100 0 0 {name=l203 lab=P2AN}
C {lab_pin.sym} 2180 2100 0 0 {name=l204 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 2420 2100 0 0 {name=M52 L=0.15 W=1.5 nf=1 mult=1 ad=0.435 pd=3.58 as=0.435 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2440 2070 0 0 {name=l205 lab=R1B_N}
C {lab_pin.sym} 2440 2130 0 0 {name=l206 lab=VSS}
C {lab_pin.sym} 2400 2100 0 0 {name=l207 lab=P2AN}
C {lab_pin.sym} 2440 2100 0 0 {name=l208 lab=VSS}
