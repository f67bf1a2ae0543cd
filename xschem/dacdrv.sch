v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -360 0 0 {name=p1 lab=D}
C {ipin.sym} -400 -320 0 0 {name=p2 lab=DB}
C {ipin.sym} -400 -280 0 0 {name=p3 lab=STROBE}
C {ipin.sym} -400 -240 0 0 {name=p4 lab=P1}
C {ipin.sym} -400 -200 0 0 {name=p5 lab=P2}
C {ipin.sym} -400 -160 0 0 {name=p6 lab=P1A}
C {ipin.sym} -400 -120 0 0 {name=p7 lab=P2A}
C {opin.sym} -400 -80 0 0 {name=p8 lab=R1A_P}
C {opin.sym} -400 -40 0 0 {name=p9 lab=R1A_N}
C {opin.sym} -400 0 0 0 {name=p10 lab=R1B_P}
C {opin.sym} -400 40 0 0 {name=p11 lab=R1B_N}
C {opin.sym} -400 80 0 0 {name=p12 lab=R2A_P}
C {opin.sym} -400 120 0 0 {name=p13 lab=R2A_N}
C {opin.sym} -400 160 0 0 {name=p14 lab=R2B_P}
C {opin.sym} -400 200 0 0 {name=p15 lab=R2B_N}
C {iopin.sym} -400 240 0 0 {name=p16 lab=VDDD}
C {iopin.sym} -400 280 0 0 {name=p17 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M1 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l1 lab=STN}
C {lab_pin.sym} 620 30 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} 580 0 0 0 {name=l3 lab=STROBE}
C {lab_pin.sym} 620 0 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 860 0 0 0 {name=M2 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 -30 0 0 {name=l5 lab=VDDD}
C {lab_pin.sym} 880 30 0 0 {name=l6 lab=STN}
C {lab_pin.sym} 840 0 0 0 {name=l7 lab=STROBE}
C {lab_pin.sym} 880 0 0 0 {name=l8 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 1120 0 0 0 {name=M3 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 -30 0 0 {name=l9 lab=P1N}
C {lab_pin.sym} 1140 30 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 1100 0 0 0 {name=l11 lab=P1}
C {lab_pin.sym} 1140 0 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1380 0 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 0 {name=l13 lab=VDDD}
C {lab_pin.sym} 1400 30 0 0 {name=l14 lab=P1N}
C {lab_pin.sym} 1360 0 0 0 {name=l15 lab=P1}
C {lab_pin.sym} 1400 0 0 0 {name=l16 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 1640 0 0 0 {name=M5 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 -30 0 0 {name=l17 lab=P2N}
C {lab_pin.sym} 1660 30 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 1620 0 0 0 {name=l19 lab=P2}
C {lab_pin.sym} 1660 0 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1900 0 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -30 0 0 {name=l21 lab=VDDD}
C {lab_pin.sym} 1920 30 0 0 {name=l22 lab=P2N}
C {lab_pin.sym} 1880 0 0 0 {name=l23 lab=P2}
C {lab_pin.sym} 1920 0 0 0 {name=l24 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=M7 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l25 lab=HX}
C {lab_pin.sym} 620 330 0 0 {name=l26 lab=D}
C {lab_pin.sym} 580 300 0 0 {name=l27 lab=STN}
C {lab_pin.sym} 620 300 0 0 {name=l28 lab=VSS}
T {equal loads on D and DB keep the comparator latch balanced} 640 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 860 300 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 270 0 0 {name=l29 lab=D}
C {lab_pin.sym} 880 330 0 0 {name=l30 lab=HX}
C {lab_pin.sym} 840 300 0 0 {name=l31 lab=STROBE}
C {lab_pin.sym} 880 300 0 0 {name=l32 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 1120 300 0 0 {name=M9 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 270 0 0 {name=l33 lab=HXB}
C {lab_pin.sym} 1140 330 0 0 {name=l34 lab=DB}
C {lab_pin.sym} 1100 300 0 0 {name=l35 lab=STN}
C {lab_pin.sym} 1140 300 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1380 300 0 0 {name=M10 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 270 0 0 {name=l37 lab=DB}
C {lab_pin.sym} 1400 330 0 0 {name=l38 lab=HXB}
C {lab_pin.sym} 1360 300 0 0 {name=l39 lab=STROBE}
C {lab_pin.sym} 1400 300 0 0 {name=l40 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 1640 300 0 0 {name=M11 L=1 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 270 0 0 {name=l41 lab=HXB}
C {lab_pin.sym} 1660 330 0 0 {name=l42 lab=VSS}
C {lab_pin.sym} 1620 300 0 0 {name=l43 lab=HX}
C {lab_pin.sym} 1660 300 0 0 {name=l44 lab=VSS}
T {weak keepers, the latch input overrides them} 1680 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 300 0 0 {name=M12 L=1 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 270 0 0 {name=l45 lab=VDDD}
C {lab_pin.sym} 1920 330 0 0 {name=l46 lab=HXB}
C {lab_pin.sym} 1880 300 0 0 {name=l47 lab=HX}
C {lab_pin.sym} 1920 300 0 0 {name=l48 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 2160 300 0 0 {name=M13 L=1 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 270 0 0 {name=l49 lab=HX}
C {lab_pin.sym} 2180 330 0 0 {name=l50 lab=VSS}
C {lab_pin.sym} 2140 300 0 0 {name=l51 lab=HXB}
C {lab_pin.sym} 2180 300 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2420 300 0 0 {name=M14 L=1 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2440 270 0 0 {name=l53 lab=VDDD}
C {lab_pin.sym} 2440 330 0 0 {name=l54 lab=HX}
C {lab_pin.sym} 2400 300 0 0 {name=l55 lab=HXB}
C {lab_pin.sym} 2440 300 0 0 {name=l56 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=M15 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l57 lab=H}
C {lab_pin.sym} 620 630 0 0 {name=l58 lab=VSS}
C {lab_pin.sym} 580 600 0 0 {name=l59 lab=HXB}
C {lab_pin.sym} 620 600 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 860 600 0 0 {name=M16 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 570 0 0 {name=l61 lab=VDDD}
C {lab_pin.sym} 880 630 0 0 {name=l62 lab=H}
C {lab_pin.sym} 840 600 0 0 {name=l63 lab=HXB}
C {lab_pin.sym} 880 600 0 0 {name=l64 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 1120 600 0 0 {name=M17 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 570 0 0 {name=l65 lab=HN}
C {lab_pin.sym} 1140 630 0 0 {name=l66 lab=VSS}
C {lab_pin.sym} 1100 600 0 0 {name=l67 lab=HX}
C {lab_pin.sym} 1140 600 0 0 {name=l68 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1380 600 0 0 {name=M18 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 570 0 0 {name=l69 lab=VDDD}
C {lab_pin.sym} 1400 630 0 0 {name=l70 lab=HN}
C {lab_pin.sym} 1360 600 0 0 {name=l71 lab=HX}
C {lab_pin.sym} 1400 600 0 0 {name=l72 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 900 0 0 {name=M19 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 870 0 0 {name=l73 lab=EA2X}
C {lab_pin.sym} 620 930 0 0 {name=l74 lab=H}
C {lab_pin.sym} 580 900 0 0 {name=l75 lab=P2}
C {lab_pin.sym} 620 900 0 0 {name=l76 lab=VSS}
T {v[n-2] for path A, held while P2 is low} 640 840 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 860 900 0 0 {name=M20 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 870 0 0 {name=l77 lab=H}
C {lab_pin.sym} 880 930 0 0 {name=l78 lab=EA2X}
C {lab_pin.sym} 840 900 0 0 {name=l79 lab=P2N}
C {lab_pin.sym} 880 900 0 0 {name=l80 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 1120 900 0 0 {name=M21 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 870 0 0 {name=l81 lab=EA2N}
C {lab_pin.sym} 1140 930 0 0 {name=l82 lab=VSS}
C {lab_pin.sym} 1100 900 0 0 {name=l83 lab=EA2X}
C {lab_pin.sym} 1140 900 0 0 {name=l84 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1380 900 0 0 {name=M22 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 870 0 0 {name=l85 lab=VDDD}
C {lab_pin.sym} 1400 930 0 0 {name=l86 lab=EA2N}
C {lab_pin.sym} 1360 900 0 0 {name=l87 lab=EA2X}
C {lab_pin.sym} 1400 900 0 0 {name=l88 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 1640 900 0 0 {name=M23 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 870 0 0 {name=l89 lab=EA2}
C {lab_pin.sym} 1660 930 0 0 {name=l90 lab=VSS}
C {lab_pin.sym} 1620 900 0 0 {name=l91 lab=EA2N}
C {lab_pin.sym} 1660 900 0 0 {name=l92 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1900 900 0 0 {name=M24 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 870 0 0 {name=l93 lab=VDDD}
C {lab_pin.sym} 1920 930 0 0 {name=l94 lab=EA2}
C {lab_pin.sym} 1880 900 0 0 {name=l95 lab=EA2N}
C {lab_pin.sym} 1920 900 0 0 {name=l96 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 2160 900 0 0 {name=M25 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 870 0 0 {name=l97 lab=EA2X}
C {lab_pin.sym} 2180 930 0 0 {name=l98 lab=EA2}
C {lab_pin.sym} 2140 900 0 0 {name=l99 lab=P2N}
C {lab_pin.sym} 2180 900 0 0 {name=l100 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2420 900 0 0 {name=M26 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2440 870 0 0 {name=l101 lab=EA2}
C {lab_pin.sym} 2440 930 0 0 {name=l102 lab=EA2X}
C {lab_pin.sym} 2400 900 0 0 {name=l103 lab=P2}
C {lab_pin.sym} 2440 900 0 0 {name=l104 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 1200 0 0 {name=M27 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1170 0 0 {name=l105 lab=EB2X}
C {lab_pin.sym} 620 1230 0 0 {name=l106 lab=H}
C {lab_pin.sym} 580 1200 0 0 {name=l107 lab=P1}
C {lab_pin.sym} 620 1200 0 0 {name=l108 lab=VSS}
T {v[n-2] for path B, held while P1 is low} 640 1140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 860 1200 0 0 {name=M28 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 1170 0 0 {name=l109 lab=H}
C {lab_pin.sym} 880 1230 0 0 {name=l110 lab=EB2X}
C {lab_pin.sym} 840 1200 0 0 {name=l111 lab=P1N}
C {lab_pin.sym} 880 1200 0 0 {name=l112 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 1120 1200 0 0 {name=M29 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 1170 0 0 {name=l113 lab=EB2N}
C {lab_pin.sym} 1140 1230 0 0 {name=l114 lab=VSS}
C {lab_pin.sym} 1100 1200 0 0 {name=l115 lab=EB2X}
C {lab_pin.sym} 1140 1200 0 0 {name=l116 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1380 1200 0 0 {name=M30 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 1170 0 0 {name=l117 lab=VDDD}
C {lab_pin.sym} 1400 1230 0 0 {name=l118 lab=EB2N}
C {lab_pin.sym} 1360 1200 0 0 {name=l119 lab=EB2X}
C {lab_pin.sym} 1400 1200 0 0 {name=l120 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 1640 1200 0 0 {name=M31 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 1170 0 0 {name=l121 lab=EB2}
C {lab_pin.sym} 1660 1230 0 0 {name=l122 lab=VSS}
C {lab_pin.sym} 1620 1200 0 0 {name=l123 lab=EB2N}
C {lab_pin.sym} 1660 1200 0 0 {name=l124 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1900 1200 0 0 {name=M32 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 1170 0 0 {name=l125 lab=VDDD}
C {lab_pin.sym} 1920 1230 0 0 {name=l126 lab=EB2}
C {lab_pin.sym} 1880 1200 0 0 {name=l127 lab=EB2N}
C {lab_pin.sym} 1920 1200 0 0 {name=l128 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 2160 1200 0 0 {name=M33 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 1170 0 0 {name=l129 lab=EB2X}
C {lab_pin.sym} 2180 1230 0 0 {name=l130 lab=EB2}
C {lab_pin.sym} 2140 1200 0 0 {name=l131 lab=P1N}
C {lab_pin.sym} 2180 1200 0 0 {name=l132 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2420 1200 0 0 {name=M34 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2440 1170 0 0 {name=l133 lab=EB2}
C {lab_pin.sym} 2440 1230 0 0 {name=l134 lab=EB2X}
C {lab_pin.sym} 2400 1200 0 0 {name=l135 lab=P1}
C {lab_pin.sym} 2440 1200 0 0 {name=l136 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 1500 0 0 {name=M35 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1470 0 0 {name=l137 lab=EA3X}
C {lab_pin.sym} 620 1530 0 0 {name=l138 lab=EB2}
C {lab_pin.sym} 580 1500 0 0 {name=l139 lab=P2}
C {lab_pin.sym} 620 1500 0 0 {name=l140 lab=VSS}
T {v[n-3] for path A} 640 1440 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 860 1500 0 0 {name=M36 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 1470 0 0 {name=l141 lab=EB2}
C {lab_pin.sym} 880 1530 0 0 {name=l142 lab=EA3X}
C {lab_pin.sym} 840 1500 0 0 {name=l143 lab=P2N}
C {lab_pin.sym} 880 1500 0 0 {name=l144 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 1120 1500 0 0 {name=M37 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 1470 0 0 {name=l145 lab=EA3N}
C {lab_pin.sym} 1140 1530 0 0 {name=l146 lab=VSS}
C {lab_pin.sym} 1100 1500 0 0 {name=l147 lab=EA3X}
C {lab_pin.sym} 1140 1500 0 0 {name=l148 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1380 1500 0 0 {name=M38 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 1470 0 0 {name=l149 lab=VDDD}
C {lab_pin.sym} 1400 1530 0 0 {name=l150 lab=EA3N}
C {lab_pin.sym} 1360 1500 0 0 {name=l151 lab=EA3X}
C {lab_pin.sym} 1400 1500 0 0 {name=l152 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 1640 1500 0 0 {name=M39 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 1470 0 0 {name=l153 lab=EA3}
C {lab_pin.sym} 1660 1530 0 0 {name=l154 lab=VSS}
C {lab_pin.sym} 1620 1500 0 0 {name=l155 lab=EA3N}
C {lab_pin.sym} 1660 1500 0 0 {name=l156 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1900 1500 0 0 {name=M40 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 1470 0 0 {name=l157 lab=VDDD}
C {lab_pin.sym} 1920 1530 0 0 {name=l158 lab=EA3}
C {lab_pin.sym} 1880 1500 0 0 {name=l159 lab=EA3N}
C {lab_pin.sym} 1920 1500 0 0 {name=l160 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 2160 1500 0 0 {name=M41 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 1470 0 0 {name=l161 lab=EA3X}
C {lab_pin.sym} 2180 1530 0 0 {name=l162 lab=EA3}
C {lab_pin.sym} 2140 1500 0 0 {name=l163 lab=P2N}
C {lab_pin.sym} 2180 1500 0 0 {name=l164 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2420 1500 0 0 {name=M42 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2440 1470 0 0 {name=l165 lab=EA3}
C {lab_pin.sym} 2440 1530 0 0 {name=l166 lab=EA3X}
C {lab_pin.sym} 2400 1500 0 0 {name=l167 lab=P2}
C {lab_pin.sym} 2440 1500 0 0 {name=l168 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 1800 0 0 {name=M43 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1770 0 0 {name=l169 lab=EB3X}
C {lab_pin.sym} 620 1830 0 0 {name=l170 lab=EA2}
C {lab_pin.sym} 580 1800 0 0 {name=l171 lab=P1}
C {lab_pin.sym} 620 1800 0 0 {name=l172 lab=VSS}
T {v[n-3] for path B} 640 1740 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 860 1800 0 0 {name=M44 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 1770 0 0 {name=l173 lab=EA2}
C {lab_pin.sym} 880 1830 0 0 {name=l174 lab=EB3X}
C {lab_pin.sym} 840 1800 0 0 {name=l175 lab=P1N}
C {lab_pin.sym} 880 1800 0 0 {name=l176 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 1120 1800 0 0 {name=M45 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 1770 0 0 {name=l177 lab=EB3N}
C {lab_pin.sym} 1140 1830 0 0 {name=l178 lab=VSS}
C {lab_pin.sym} 1100 1800 0 0 {name=l179 lab=EB3X}
C {lab_pin.sym} 1140 1800 0 0 {name=l180 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1380 1800 0 0 {name=M46 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 1770 0 0 {name=l181 lab=VDDD}
C {lab_pin.sym} 1400 1830 0 0 {name=l182 lab=EB3N}
C {lab_pin.sym} 1360 1800 0 0 {name=l183 lab=EB3X}
C {lab_pin.sym} 1400 1800 0 0 {name=l184 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 1640 1800 0 0 {name=M47 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 1770 0 0 {name=l185 lab=EB3}
C {lab_pin.sym} 1660 1830 0 0 {name=l186 lab=VSS}
C {lab_pin.sym} 1620 1800 0 0 {name=l187 lab=EB3N}
C {lab_pin.sym} 1660 1800 0 0 {name=l188 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1900 1800 0 0 {name=M48 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 1770 0 0 {name=l189 lab=VDDD}
C {lab_pin.sym} 1920 1830 0 0 {name=l190 lab=EB3}
C {lab_pin.sym} 1880 1800 0 0 {name=l191 lab=EB3N}
C {lab_pin.sym} 1920 1800 0 0 {name=l192 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 2160 1800 0 0 {name=M49 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 1770 0 0 {name=l193 lab=EB3X}
C {lab_pin.sym} 2180 1830 0 0 {name=l194 lab=EB3}
C {lab_pin.sym} 2140 1800 0 0 {name=l195 lab=P1N}
C {lab_pin.sym} 2180 1800 0 0 {name=l196 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2420 1800 0 0 {name=M50 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2440 1770 0 0 {name=l197 lab=EB3}
C {lab_pin.sym} 2440 1830 0 0 {name=l198 lab=EB3X}
C {lab_pin.sym} 2400 1800 0 0 {name=l199 lab=P1}
C {lab_pin.sym} 2440 1800 0 0 {name=l200 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 2100 0 0 {name=M51 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2070 0 0 {name=l201 lab=NR2A_P_n_1}
C {lab_pin.sym} 620 2130 0 0 {name=l202 lab=VSS}
C {lab_pin.sym} 580 2100 0 0 {name=l203 lab=P1A}
C {lab_pin.sym} 620 2100 0 0 {name=l204 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 860 2100 0 0 {name=M52 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 2070 0 0 {name=l205 lab=NR2A_P}
C {lab_pin.sym} 880 2130 0 0 {name=l206 lab=NR2A_P_n_1}
C {lab_pin.sym} 840 2100 0 0 {name=l207 lab=EA2}
C {lab_pin.sym} 880 2100 0 0 {name=l208 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1120 2100 0 0 {name=M53 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 2070 0 0 {name=l209 lab=VDDD}
C {lab_pin.sym} 1140 2130 0 0 {name=l210 lab=NR2A_P}
C {lab_pin.sym} 1100 2100 0 0 {name=l211 lab=P1A}
C {lab_pin.sym} 1140 2100 0 0 {name=l212 lab=VDDD}
C {sky130_fd_pr/pfet_01v8.sym} 1380 2100 0 0 {name=M54 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 2070 0 0 {name=l213 lab=VDDD}
C {lab_pin.sym} 1400 2130 0 0 {name=l214 lab=NR2A_P}
C {lab_pin.sym} 1360 2100 0 0 {name=l215 lab=EA2}
C {lab_pin.sym} 1400 2100 0 0 {name=l216 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 1640 2100 0 0 {name=M55 L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 2070 0 0 {name=l217 lab=R2A_P}
C {lab_pin.sym} 1660 2130 0 0 {name=l218 lab=VSS}
C {lab_pin.sym} 1620 2100 0 0 {name=l219 lab=NR2A_P}
C {lab_pin.sym} 1660 2100 0 0 {name=l220 lab=VSS}
T {reference switch gates, about 100 fF} 1680 2040 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 2100 0 0 {name=M56 L=0.15 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 2070 0 0 {name=l221 lab=VDDD}
C {lab_pin.sym} 1920 2130 0 0 {name=l222 lab=R2A_P}
C {lab_pin.sym} 1880 2100 0 0 {name=l223 lab=NR2A_P}
C {lab_pin.sym} 1920 2100 0 0 {name=l224 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 2160 2100 0 0 {name=M57 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 2070 0 0 {name=l225 lab=NR2A_N_n_2}
C {lab_pin.sym} 2180 2130 0 0 {name=l226 lab=VSS}
C {lab_pin.sym} 2140 2100 0 0 {name=l227 lab=P1A}
C {lab_pin.sym} 2180 2100 0 0 {name=l228 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2420 2100 0 0 {name=M58 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2440 2070 0 0 {name=l229 lab=NR2A_N}
C {lab_pin.sym} 2440 2130 0 0 {name=l230 lab=NR2A_N_n_2}
C {lab_pin.sym} 2400 2100 0 0 {name=l231 lab=EA2N}
C {lab_pin.sym} 2440 2100 0 0 {name=l232 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 2400 0 0 {name=M59 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2370 0 0 {name=l233 lab=VDDD}
C {lab_pin.sym} 620 2430 0 0 {name=l234 lab=NR2A_N}
C {lab_pin.sym} 580 2400 0 0 {name=l235 lab=P1A}
C {lab_pin.sym} 620 2400 0 0 {name=l236 lab=VDDD}
C {sky130_fd_pr/pfet_01v8.sym} 860 2400 0 0 {name=M60 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 2370 0 0 {name=l237 lab=VDDD}
C {lab_pin.sym} 880 2430 0 0 {name=l238 lab=NR2A_N}
C {lab_pin.sym} 840 2400 0 0 {name=l239 lab=EA2N}
C {lab_pin.sym} 880 2400 0 0 {name=l240 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 1120 2400 0 0 {name=M61 L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 2370 0 0 {name=l241 lab=R2A_N}
C {lab_pin.sym} 1140 2430 0 0 {name=l242 lab=VSS}
C {lab_pin.sym} 1100 2400 0 0 {name=l243 lab=NR2A_N}
C {lab_pin.sym} 1140 2400 0 0 {name=l244 lab=VSS}
T {reference switch gates, about 100 fF} 1160 2340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1380 2400 0 0 {name=M62 L=0.15 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 2370 0 0 {name=l245 lab=VDDD}
C {lab_pin.sym} 1400 2430 0 0 {name=l246 lab=R2A_N}
C {lab_pin.sym} 1360 2400 0 0 {name=l247 lab=NR2A_N}
C {lab_pin.sym} 1400 2400 0 0 {name=l248 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 1640 2400 0 0 {name=M63 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 2370 0 0 {name=l249 lab=NR1A_P_n_3}
C {lab_pin.sym} 1660 2430 0 0 {name=l250 lab=VSS}
C {lab_pin.sym} 1620 2400 0 0 {name=l251 lab=P1A}
C {lab_pin.sym} 1660 2400 0 0 {name=l252 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1900 2400 0 0 {name=M64 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 2370 0 0 {name=l253 lab=NR1A_P}
C {lab_pin.sym} 1920 2430 0 0 {name=l254 lab=NR1A_P_n_3}
C {lab_pin.sym} 1880 2400 0 0 {name=l255 lab=EA3}
C {lab_pin.sym} 1920 2400 0 0 {name=l256 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2160 2400 0 0 {name=M65 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 2370 0 0 {name=l257 lab=VDDD}
C {lab_pin.sym} 2180 2430 0 0 {name=l258 lab=NR1A_P}
C {lab_pin.sym} 2140 2400 0 0 {name=l259 lab=P1A}
C {lab_pin.sym} 2180 2400 0 0 {name=l260 lab=VDDD}
C {sky130_fd_pr/pfet_01v8.sym} 2420 2400 0 0 {name=M66 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2440 2370 0 0 {name=l261 lab=VDDD}
C {lab_pin.sym} 2440 2430 0 0 {name=l262 lab=NR1A_P}
C {lab_pin.sym} 2400 2400 0 0 {name=l263 lab=EA3}
C {lab_pin.sym} 2440 2400 0 0 {name=l264 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 2700 0 0 {name=M67 L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2670 0 0 {name=l265 lab=R1A_P}
C {lab_pin.sym} 620 2730 0 0 {name=l266 lab=VSS}
C {lab_pin.sym} 580 2700 0 0 {name=l267 lab=NR1A_P}
C {lab_pin.sym} 620 2700 0 0 {name=l268 lab=VSS}
T {reference switch gates, about 100 fF} 640 2640 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 860 2700 0 0 {name=M68 L=0.15 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 2670 0 0 {name=l269 lab=VDDD}
C {lab_pin.sym} 880 2730 0 0 {name=l270 lab=R1A_P}
C {lab_pin.sym} 840 2700 0 0 {name=l271 lab=NR1A_P}
C {lab_pin.sym} 880 2700 0 0 {name=l272 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 1120 2700 0 0 {name=M69 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 2670 0 0 {name=l273 lab=NR1A_N_n_4}
C {lab_pin.sym} 1140 2730 0 0 {name=l274 lab=VSS}
C {lab_pin.sym} 1100 2700 0 0 {name=l275 lab=P1A}
C {lab_pin.sym} 1140 2700 0 0 {name=l276 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1380 2700 0 0 {name=M70 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 2670 0 0 {name=l277 lab=NR1A_N}
C {lab_pin.sym} 1400 2730 0 0 {name=l278 lab=NR1A_N_n_4}
C {lab_pin.sym} 1360 2700 0 0 {name=l279 lab=EA3N}
C {lab_pin.sym} 1400 2700 0 0 {name=l280 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1640 2700 0 0 {name=M71 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 2670 0 0 {name=l281 lab=VDDD}
C {lab_pin.sym} 1660 2730 0 0 {name=l282 lab=NR1A_N}
C {lab_pin.sym} 1620 2700 0 0 {name=l283 lab=P1A}
C {lab_pin.sym} 1660 2700 0 0 {name=l284 lab=VDDD}
C {sky130_fd_pr/pfet_01v8.sym} 1900 2700 0 0 {name=M72 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 2670 0 0 {name=l285 lab=VDDD}
C {lab_pin.sym} 1920 2730 0 0 {name=l286 lab=NR1A_N}
C {lab_pin.sym} 1880 2700 0 0 {name=l287 lab=EA3N}
C {lab_pin.sym} 1920 2700 0 0 {name=l288 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 2160 2700 0 0 {name=M73 L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 2670 0 0 {name=l289 lab=R1A_N}
C {lab_pin.sym} 2180 2730 0 0 {name=l290 lab=VSS}
C {lab_pin.sym} 2140 2700 0 0 {name=l291 lab=NR1A_N}
C {lab_pin.sym} 2180 2700 0 0 {name=l292 lab=VSS}
T {reference switch gates, about 100 fF} 2200 2640 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2420 2700 0 0 {name=M74 L=0.15 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2440 2670 0 0 {name=l293 lab=VDDD}
C {lab_pin.sym} 2440 2730 0 0 {name=l294 lab=R1A_N}
C {lab_pin.sym} 2400 2700 0 0 {name=l295 lab=NR1A_N}
C {lab_pin.sym} 2440 2700 0 0 {name=l296 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 3000 0 0 {name=M75 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2970 0 0 {name=l297 lab=NR2B_P_n_5}
C {lab_pin.sym} 620 3030 0 0 {name=l298 lab=VSS}
C {lab_pin.sym} 580 3000 0 0 {name=l299 lab=P2A}
C {lab_pin.sym} 620 3000 0 0 {name=l300 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 860 3000 0 0 {name=M76 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 2970 0 0 {name=l301 lab=NR2B_P}
C {lab_pin.sym} 880 3030 0 0 {name=l302 lab=NR2B_P_n_5}
C {lab_pin.sym} 840 3000 0 0 {name=l303 lab=EB2}
C {lab_pin.sym} 880 3000 0 0 {name=l304 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1120 3000 0 0 {name=M77 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 2970 0 0 {name=l305 lab=VDDD}
C {lab_pin.sym} 1140 3030 0 0 {name=l306 lab=NR2B_P}
C {lab_pin.sym} 1100 3000 0 0 {name=l307 lab=P2A}
C {lab_pin.sym} 1140 3000 0 0 {name=l308 lab=VDDD}
C {sky130_fd_pr/pfet_01v8.sym} 1380 3000 0 0 {name=M78 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 2970 0 0 {name=l309 lab=VDDD}
C {lab_pin.sym} 1400 3030 0 0 {name=l310 lab=NR2B_P}
C {lab_pin.sym} 1360 3000 0 0 {name=l311 lab=EB2}
C {lab_pin.sym} 1400 3000 0 0 {name=l312 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 1640 3000 0 0 {name=M79 L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 2970 0 0 {name=l313 lab=R2B_P}
C {lab_pin.sym} 1660 3030 0 0 {name=l314 lab=VSS}
C {lab_pin.sym} 1620 3000 0 0 {name=l315 lab=NR2B_P}
C {lab_pin.sym} 1660 3000 0 0 {name=l316 lab=VSS}
T {reference switch gates, about 100 fF} 1680 2940 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 3000 0 0 {name=M80 L=0.15 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 2970 0 0 {name=l317 lab=VDDD}
C {lab_pin.sym} 1920 3030 0 0 {name=l318 lab=R2B_P}
C {lab_pin.sym} 1880 3000 0 0 {name=l319 lab=NR2B_P}
C {lab_pin.sym} 1920 3000 0 0 {name=l320 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 2160 3000 0 0 {name=M81 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 2970 0 0 {name=l321 lab=NR2B_N_n_6}
C {lab_pin.sym} 2180 3030 0 0 {name=l322 lab=VSS}
C {lab_pin.sym} 2140 3000 0 0 {name=l323 lab=P2A}
C {lab_pin.sym} 2180 3000 0 0 {name=l324 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2420 3000 0 0 {name=M82 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2440 2970 0 0 {name=l325 lab=NR2B_N}
C {lab_pin.sym} 2440 3030 0 0 {name=l326 lab=NR2B_N_n_6}
C {lab_pin.sym} 2400 3000 0 0 {name=l327 lab=EB2N}
C {lab_pin.sym} 2440 3000 0 0 {name=l328 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 3300 0 0 {name=M83 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 3270 0 0 {name=l329 lab=VDDD}
C {lab_pin.sym} 620 3330 0 0 {name=l330 lab=NR2B_N}
C {lab_pin.sym} 580 3300 0 0 {name=l331 lab=P2A}
C {lab_pin.sym} 620 3300 0 0 {name=l332 lab=VDDD}
C {sky130_fd_pr/pfet_01v8.sym} 860 3300 0 0 {name=M84 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 3270 0 0 {name=l333 lab=VDDD}
C {lab_pin.sym} 880 3330 0 0 {name=l334 lab=NR2B_N}
C {lab_pin.sym} 840 3300 0 0 {name=l335 lab=EB2N}
C {lab_pin.sym} 880 3300 0 0 {name=l336 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 1120 3300 0 0 {name=M85 L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 3270 0 0 {name=l337 lab=R2B_N}
C {lab_pin.sym} 1140 3330 0 0 {name=l338 lab=VSS}
C {lab_pin.sym} 1100 3300 0 0 {name=l339 lab=NR2B_N}
C {lab_pin.sym} 1140 3300 0 0 {name=l340 lab=VSS}
T {reference switch gates, about 100 fF} 1160 3240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1380 3300 0 0 {name=M86 L=0.15 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 3270 0 0 {name=l341 lab=VDDD}
C {lab_pin.sym} 1400 3330 0 0 {name=l342 lab=R2B_N}
C {lab_pin.sym} 1360 3300 0 0 {name=l343 lab=NR2B_N}
C {lab_pin.sym} 1400 3300 0 0 {name=l344 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 1640 3300 0 0 {name=M87 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 3270 0 0 {name=l345 lab=NR1B_P_n_7}
C {lab_pin.sym} 1660 3330 0 0 {name=l346 lab=VSS}
C {lab_pin.sym} 1620 3300 0 0 {name=l347 lab=P2A}
C {lab_pin.sym} 1660 3300 0 0 {name=l348 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1900 3300 0 0 {name=M88 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 3270 0 0 {name=l349 lab=NR1B_P}
C {lab_pin.sym} 1920 3330 0 0 {name=l350 lab=NR1B_P_n_7}
C {lab_pin.sym} 1880 3300 0 0 {name=l351 lab=EB3}
C {lab_pin.sym} 1920 3300 0 0 {name=l352 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2160 3300 0 0 {name=M89 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 3270 0 0 {name=l353 lab=VDDD}
C {lab_pin.sym} 2180 3330 0 0 {name=l354 lab=NR1B_P}
C {lab_pin.sym} 2140 3300 0 0 {name=l355 lab=P2A}
C {lab_pin.sym} 2180 3300 0 0 {name=l356 lab=VDDD}
C {sky130_fd_pr/pfet_01v8.sym} 2420 3300 0 0 {name=M90 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2440 3270 0 0 {name=l357 lab=VDDD}
C {lab_pin.sym} 2440 3330 0 0 {name=l358 lab=NR1B_P}
C {lab_pin.sym} 2400 3300 0 0 {name=l359 lab=EB3}
C {lab_pin.sym} 2440 3300 0 0 {name=l360 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 3600 0 0 {name=M91 L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 3570 0 0 {name=l361 lab=R1B_P}
C {lab_pin.sym} 620 3630 0 0 {name=l362 lab=VSS}
C {lab_pin.sym} 580 3600 0 0 {name=l363 lab=NR1B_P}
C {lab_pin.sym} 620 3600 0 0 {name=l364 lab=VSS}
T {reference switch gates, about 100 fF} 640 3540 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 860 3600 0 0 {name=M92 L=0.15 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 3570 0 0 {name=l365 lab=VDDD}
C {lab_pin.sym} 880 3630 0 0 {name=l366 lab=R1B_P}
C {lab_pin.sym} 840 3600 0 0 {name=l367 lab=NR1B_P}
C {lab_pin.sym} 880 3600 0 0 {name=l368 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 1120 3600 0 0 {name=M93 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 3570 0 0 {name=l369 lab=NR1B_N_n_8}
C {lab_pin.sym} 1140 3630 0 0 {name=l370 lab=VSS}
C {lab_pin.sym} 1100 3600 0 0 {name=l371 lab=P2A}
C {lab_pin.sym} 1140 3600 0 0 {name=l372 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1380 3600 0 0 {name=M94 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 3570 0 0 {name=l373 lab=NR1B_N}
C {lab_pin.sym} 1400 3630 0 0 {name=l374 lab=NR1B_N_n_8}
C {lab_pin.sym} 1360 3600 0 0 {name=l375 lab=EB3N}
C {lab_pin.sym} 1400 3600 0 0 {name=l376 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1640 3600 0 0 {name=M95 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 3570 0 0 {name=l377 lab=VDDD}
C {lab_pin.sym} 1660 3630 0 0 {name=l378 lab=NR1B_N}
C {lab_pin.sym} 1620 3600 0 0 {name=l379 lab=P2A}
C {lab_pin.sym} 1660 3600 0 0 {name=l380 lab=VDDD}
C {sky130_fd_pr/pfet_01v8.sym} 1900 3600 0 0 {name=M96 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 3570 0 0 {name=l381 lab=VDDD}
C {lab_pin.sym} 1920 3630 0 0 {name=l382 lab=NR1B_N}
C {lab_pin.sym} 1880 3600 0 0 {name=l383 lab=EB3N}
C {lab_pin.sym} 1920 3600 0 0 {name=l384 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 2160 3600 0 0 {name=M97 L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 3570 0 0 {name=l385 lab=R1B_N}
C {lab_pin.sym} 2180 3630 0 0 {name=l386 lab=VSS}
C {lab_pin.sym} 2140 3600 0 0 {name=l387 lab=NR1B_N}
C {lab_pin.sym} 2180 3600 0 0 {name=l388 lab=VSS}
T {reference switch gates, about 100 fF} 2200 3540 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2420 3600 0 0 {name=M98 L=0.15 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2440 3570 0 0 {name=l389 lab=VDDD}
C {lab_pin.sym} 2440 3630 0 0 {name=l390 lab=R1B_N}
C {lab_pin.sym} 2400 3600 0 0 {name=l391 lab=NR1B_N}
C {lab_pin.sym} 2440 3600 0 0 {name=l392 lab=VDDD}
