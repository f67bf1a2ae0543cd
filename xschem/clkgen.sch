v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -360 0 0 {name=p1 lab=CLK}
C {ipin.sym} -400 -320 0 0 {name=p2 lab=RST}
C {opin.sym} -400 -280 0 0 {name=p3 lab=P1}
C {opin.sym} -400 -240 0 0 {name=p4 lab=P1B}
C {opin.sym} -400 -200 0 0 {name=p5 lab=P2}
C {opin.sym} -400 -160 0 0 {name=p6 lab=P2B}
C {opin.sym} -400 -120 0 0 {name=p7 lab=P1A}
C {opin.sym} -400 -80 0 0 {name=p8 lab=P2A}
C {opin.sym} -400 -40 0 0 {name=p9 lab=P1S}
C {opin.sym} -400 0 0 0 {name=p10 lab=P1X}
C {opin.sym} -400 40 0 0 {name=p11 lab=P2S}
C {opin.sym} -400 80 0 0 {name=p12 lab=P2X}
C {opin.sym} -400 120 0 0 {name=p13 lab=P1AS}
C {opin.sym} -400 160 0 0 {name=p14 lab=P1AX}
C {opin.sym} -400 200 0 0 {name=p15 lab=P2AS}
C {opin.sym} -400 240 0 0 {name=p16 lab=P2AX}
C {opin.sym} -400 280 0 0 {name=p17 lab=STROBE}
C {opin.sym} -400 320 0 0 {name=p18 lab=RSTA}
C {opin.sym} -400 360 0 0 {name=p19 lab=RSTB}
C {iopin.sym} -400 400 0 0 {name=p20 lab=VDDD}
C {iopin.sym} -400 440 0 0 {name=p21 lab=VSS}
T {clock coupling, 0.8 pF so the receiver input keeps 98% of the swing; bias resistor about 190k, 155 ns with the coupling cap} 640 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=C0 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l1 lab=CLK}
C {lab_pin.sym} 600 30 0 0 {name=l2 lab=CIN}
C {sky130_fd_pr/res_high_po_0p35.sym} 860 0 0 0 {name=R1 L=190 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 860 -30 0 0 {name=l3 lab=VBIAS}
C {lab_pin.sym} 860 30 0 0 {name=l4 lab=CIN}
C {lab_pin.sym} 840 0 0 0 {name=l5 lab=VSS}
T {replica of the receiver, input shorted to output: its trip point, W 2/4 at L 0.15 as every slicer} 640 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=M3 L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l6 lab=VBIAS}
C {lab_pin.sym} 620 330 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 580 300 0 0 {name=l8 lab=VBIAS}
C {lab_pin.sym} 620 300 0 0 {name=l9 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 860 300 0 0 {name=M4 L=0.15 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 270 0 0 {name=l10 lab=VDDD}
C {lab_pin.sym} 880 330 0 0 {name=l11 lab=VBIAS}
C {lab_pin.sym} 840 300 0 0 {name=l12 lab=VBIAS}
C {lab_pin.sym} 880 300 0 0 {name=l13 lab=VDDD}
T {true branch: receiver, a copy of it, then an always-on pass gate (3/6) that trims its delay to the complement branch} 640 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=M5 L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l14 lab=CLKN}
C {lab_pin.sym} 620 630 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 580 600 0 0 {name=l16 lab=CIN}
C {lab_pin.sym} 620 600 0 0 {name=l17 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 860 600 0 0 {name=M6 L=0.15 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 570 0 0 {name=l18 lab=VDDD}
C {lab_pin.sym} 880 630 0 0 {name=l19 lab=CLKN}
C {lab_pin.sym} 840 600 0 0 {name=l20 lab=CIN}
C {lab_pin.sym} 880 600 0 0 {name=l21 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 1120 600 0 0 {name=M7 L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 570 0 0 {name=l22 lab=CKD}
C {lab_pin.sym} 1140 630 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 1100 600 0 0 {name=l24 lab=CLKN}
C {lab_pin.sym} 1140 600 0 0 {name=l25 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1380 600 0 0 {name=M8 L=0.15 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 570 0 0 {name=l26 lab=VDDD}
C {lab_pin.sym} 1400 630 0 0 {name=l27 lab=CKD}
C {lab_pin.sym} 1360 600 0 0 {name=l28 lab=CLKN}
C {lab_pin.sym} 1400 600 0 0 {name=l29 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 1640 600 0 0 {name=M9 L=0.15 W=3 nf=1 mult=1 ad=0.87 pd=6.58 as=0.87 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 570 0 0 {name=l30 lab=CK}
C {lab_pin.sym} 1660 630 0 0 {name=l31 lab=CKD}
C {lab_pin.sym} 1620 600 0 0 {name=l32 lab=VDDD}
C {lab_pin.sym} 1660 600 0 0 {name=l33 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1900 600 0 0 {name=M10 L=0.15 W=6 nf=1 mult=1 ad=1.74 pd=12.58 as=1.74 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 570 0 0 {name=l34 lab=CKD}
C {lab_pin.sym} 1920 630 0 0 {name=l35 lab=CK}
C {lab_pin.sym} 1880 600 0 0 {name=l36 lab=VSS}
C {lab_pin.sym} 1920 600 0 0 {name=l37 lab=VDDD}
T {complement branch: three inverters, the last with a 1.5 um pull-up that sets the edge match} 640 840 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 900 0 0 {name=M11 L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 870 0 0 {name=l38 lab=CLKC}
C {lab_pin.sym} 620 930 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 580 900 0 0 {name=l40 lab=CIN}
C {lab_pin.sym} 620 900 0 0 {name=l41 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 860 900 0 0 {name=M12 L=0.15 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 870 0 0 {name=l42 lab=VDDD}
C {lab_pin.sym} 880 930 0 0 {name=l43 lab=CLKC}
C {lab_pin.sym} 840 900 0 0 {name=l44 lab=CIN}
C {lab_pin.sym} 880 900 0 0 {name=l45 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 1120 900 0 0 {name=M13 L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 870 0 0 {name=l46 lab=CKC}
C {lab_pin.sym} 1140 930 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 1100 900 0 0 {name=l48 lab=CLKC}
C {lab_pin.sym} 1140 900 0 0 {name=l49 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1380 900 0 0 {name=M14 L=0.15 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 870 0 0 {name=l50 lab=VDDD}
C {lab_pin.sym} 1400 930 0 0 {name=l51 lab=CKC}
C {lab_pin.sym} 1360 900 0 0 {name=l52 lab=CLKC}
C {lab_pin.sym} 1400 900 0 0 {name=l53 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 1640 900 0 0 {name=M15 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 870 0 0 {name=l54 lab=CKB}
C {lab_pin.sym} 1660 930 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 1620 900 0 0 {name=l56 lab=CKC}
C {lab_pin.sym} 1660 900 0 0 {name=l57 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1900 900 0 0 {name=M16 L=0.15 W=1.5 nf=1 mult=1 ad=0.435 pd=3.58 as=0.435 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 870 0 0 {name=l58 lab=VDDD}
C {lab_pin.sym} 1920 930 0 0 {name=l59 lab=CKB}
C {lab_pin.sym} 1880 900 0 0 {name=l60 lab=CKC}
C {lab_pin.sym} 1920 900 0 0 {name=l61 lab=VDDD}
T {weak cross pair keeps CK and CKB complementary} 640 1140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1200 0 0 {name=M17 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1170 0 0 {name=l62 lab=CKB}
C {lab_pin.sym} 620 1230 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 580 1200 0 0 {name=l64 lab=CK}
C {lab_pin.sym} 620 1200 0 0 {name=l65 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 860 1200 0 0 {name=M18 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 1170 0 0 {name=l66 lab=VDDD}
C {lab_pin.sym} 880 1230 0 0 {name=l67 lab=CKB}
C {lab_pin.sym} 840 1200 0 0 {name=l68 lab=CK}
C {lab_pin.sym} 880 1200 0 0 {name=l69 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 1120 1200 0 0 {name=M19 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 1170 0 0 {name=l70 lab=CK}
C {lab_pin.sym} 1140 1230 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 1100 1200 0 0 {name=l72 lab=CKB}
C {lab_pin.sym} 1140 1200 0 0 {name=l73 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1380 1200 0 0 {name=M20 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 1170 0 0 {name=l74 lab=VDDD}
C {lab_pin.sym} 1400 1230 0 0 {name=l75 lab=CK}
C {lab_pin.sym} 1360 1200 0 0 {name=l76 lab=CKB}
C {lab_pin.sym} 1400 1200 0 0 {name=l77 lab=VDDD}
T {phase 1: NOR of the clock and the other phase's feedback, sizes kept from the receiver trim} 640 1440 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1500 0 0 {name=M21 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1470 0 0 {name=l78 lab=R1}
C {lab_pin.sym} 620 1530 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 580 1500 0 0 {name=l80 lab=CKB}
C {lab_pin.sym} 620 1500 0 0 {name=l81 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 860 1500 0 0 {name=M22 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 1470 0 0 {name=l82 lab=R1}
C {lab_pin.sym} 880 1530 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 840 1500 0 0 {name=l84 lab=F2}
C {lab_pin.sym} 880 1500 0 0 {name=l85 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1120 1500 0 0 {name=M23 L=0.15 W=3 nf=1 mult=1 ad=0.87 pd=6.58 as=0.87 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 1470 0 0 {name=l86 lab=VDDD}
C {lab_pin.sym} 1140 1530 0 0 {name=l87 lab=R1_p}
C {lab_pin.sym} 1100 1500 0 0 {name=l88 lab=CKB}
C {lab_pin.sym} 1140 1500 0 0 {name=l89 lab=VDDD}
C {sky130_fd_pr/pfet_01v8.sym} 1380 1500 0 0 {name=M24 L=0.15 W=3 nf=1 mult=1 ad=0.87 pd=6.58 as=0.87 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 1470 0 0 {name=l90 lab=R1_p}
C {lab_pin.sym} 1400 1530 0 0 {name=l91 lab=R1}
C {lab_pin.sym} 1360 1500 0 0 {name=l92 lab=F2}
C {lab_pin.sym} 1400 1500 0 0 {name=l93 lab=VDDD}
T {delay chain; D12 (L 0.9) sets the advance of P1A over P1} 640 1740 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1800 0 0 {name=M25 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1770 0 0 {name=l94 lab=D11}
C {lab_pin.sym} 620 1830 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 580 1800 0 0 {name=l96 lab=R1}
C {lab_pin.sym} 620 1800 0 0 {name=l97 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 860 1800 0 0 {name=M26 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 1770 0 0 {name=l98 lab=VDDD}
C {lab_pin.sym} 880 1830 0 0 {name=l99 lab=D11}
C {lab_pin.sym} 840 1800 0 0 {name=l100 lab=R1}
C {lab_pin.sym} 880 1800 0 0 {name=l101 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 1120 1800 0 0 {name=M27 L=0.9 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 1770 0 0 {name=l102 lab=D12}
C {lab_pin.sym} 1140 1830 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 1100 1800 0 0 {name=l104 lab=D11}
C {lab_pin.sym} 1140 1800 0 0 {name=l105 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1380 1800 0 0 {name=M28 L=0.9 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 1770 0 0 {name=l106 lab=VDDD}
C {lab_pin.sym} 1400 1830 0 0 {name=l107 lab=D12}
C {lab_pin.sym} 1360 1800 0 0 {name=l108 lab=D11}
C {lab_pin.sym} 1400 1800 0 0 {name=l109 lab=VDDD}
T {P1B drives the OTA pmos switches and the P1 driver; P1 drives 16 OTA switches and 8 bootstrap switches, under 170 fF} 640 2040 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 2100 0 0 {name=M29 L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2070 0 0 {name=l110 lab=P1B}
C {lab_pin.sym} 620 2130 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 580 2100 0 0 {name=l112 lab=D12}
C {lab_pin.sym} 620 2100 0 0 {name=l113 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 860 2100 0 0 {name=M30 L=0.15 W=4 nf=2 mult=1 ad=0.58 pd=4.58 as=1.16 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 2070 0 0 {name=l114 lab=VDDD}
C {lab_pin.sym} 880 2130 0 0 {name=l115 lab=P1B}
C {lab_pin.sym} 840 2100 0 0 {name=l116 lab=D12}
C {lab_pin.sym} 880 2100 0 0 {name=l117 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 1120 2100 0 0 {name=M31 L=0.15 W=5 nf=2 mult=1 ad=0.725 pd=5.58 as=1.45 ps=11.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 2070 0 0 {name=l118 lab=P1}
C {lab_pin.sym} 1140 2130 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} 1100 2100 0 0 {name=l120 lab=P1B}
C {lab_pin.sym} 1140 2100 0 0 {name=l121 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1380 2100 0 0 {name=M32 L=0.15 W=10 nf=4 mult=1 ad=1.45 pd=11.16 as=2.175 ps=16.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 2070 0 0 {name=l122 lab=VDDD}
C {lab_pin.sym} 1400 2130 0 0 {name=l123 lab=P1}
C {lab_pin.sym} 1360 2100 0 0 {name=l124 lab=P1B}
C {lab_pin.sym} 1400 2100 0 0 {name=l125 lab=VDDD}
T {feedback to the other NOR, L 3.5 for the non-overlap gap} 640 2340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 2400 0 0 {name=M33 L=3.5 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2370 0 0 {name=l126 lab=F1}
C {lab_pin.sym} 620 2430 0 0 {name=l127 lab=VSS}
C {lab_pin.sym} 580 2400 0 0 {name=l128 lab=P1B}
C {lab_pin.sym} 620 2400 0 0 {name=l129 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 860 2400 0 0 {name=M34 L=3.5 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 2370 0 0 {name=l130 lab=VDDD}
C {lab_pin.sym} 880 2430 0 0 {name=l131 lab=F1}
C {lab_pin.sym} 840 2400 0 0 {name=l132 lab=P1B}
C {lab_pin.sym} 880 2400 0 0 {name=l133 lab=VDDD}
T {advanced phase: falls with R1, rises after P1; 8 switches, the strobe and the decision drivers, about 120 fF} 640 2640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 2700 0 0 {name=M35 L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2670 0 0 {name=l134 lab=NA1_n}
C {lab_pin.sym} 620 2730 0 0 {name=l135 lab=VSS}
C {lab_pin.sym} 580 2700 0 0 {name=l136 lab=R1}
C {lab_pin.sym} 620 2700 0 0 {name=l137 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 860 2700 0 0 {name=M36 L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 2670 0 0 {name=l138 lab=NA1}
C {lab_pin.sym} 880 2730 0 0 {name=l139 lab=NA1_n}
C {lab_pin.sym} 840 2700 0 0 {name=l140 lab=P1}
C {lab_pin.sym} 880 2700 0 0 {name=l141 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1120 2700 0 0 {name=M37 L=0.15 W=3 nf=1 mult=1 ad=0.87 pd=6.58 as=0.87 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 2670 0 0 {name=l142 lab=VDDD}
C {lab_pin.sym} 1140 2730 0 0 {name=l143 lab=NA1}
C {lab_pin.sym} 1100 2700 0 0 {name=l144 lab=R1}
C {lab_pin.sym} 1140 2700 0 0 {name=l145 lab=VDDD}
C {sky130_fd_pr/pfet_01v8.sym} 1380 2700 0 0 {name=M38 L=0.15 W=3 nf=1 mult=1 ad=0.87 pd=6.58 as=0.87 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 2670 0 0 {name=l146 lab=VDDD}
C {lab_pin.sym} 1400 2730 0 0 {name=l147 lab=NA1}
C {lab_pin.sym} 1360 2700 0 0 {name=l148 lab=P1}
C {lab_pin.sym} 1400 2700 0 0 {name=l149 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 1640 2700 0 0 {name=M39 L=0.15 W=3 nf=1 mult=1 ad=0.87 pd=6.58 as=0.87 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 2670 0 0 {name=l150 lab=P1A}
C {lab_pin.sym} 1660 2730 0 0 {name=l151 lab=VSS}
C {lab_pin.sym} 1620 2700 0 0 {name=l152 lab=NA1}
C {lab_pin.sym} 1660 2700 0 0 {name=l153 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1900 2700 0 0 {name=M40 L=0.15 W=6 nf=2 mult=1 ad=0.87 pd=6.58 as=1.74 ps=13.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 2670 0 0 {name=l154 lab=VDDD}
C {lab_pin.sym} 1920 2730 0 0 {name=l155 lab=P1A}
C {lab_pin.sym} 1880 2700 0 0 {name=l156 lab=NA1}
C {lab_pin.sym} 1920 2700 0 0 {name=l157 lab=VDDD}
T {advanced select phases, one gate from NA1 like P1A; 4 switches and wire, about 65 fF} 640 2940 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 3000 0 0 {name=M41 L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2970 0 0 {name=l158 lab=P1AS}
C {lab_pin.sym} 620 3030 0 0 {name=l159 lab=VSS}
C {lab_pin.sym} 580 3000 0 0 {name=l160 lab=NA1}
C {lab_pin.sym} 620 3000 0 0 {name=l161 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 860 3000 0 0 {name=M42 L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 2970 0 0 {name=l162 lab=P1AS}
C {lab_pin.sym} 880 3030 0 0 {name=l163 lab=VSS}
C {lab_pin.sym} 840 3000 0 0 {name=l164 lab=SEL1B}
C {lab_pin.sym} 880 3000 0 0 {name=l165 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1120 3000 0 0 {name=M43 L=0.15 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 2970 0 0 {name=l166 lab=VDDD}
C {lab_pin.sym} 1140 3030 0 0 {name=l167 lab=P1AS_p}
C {lab_pin.sym} 1100 3000 0 0 {name=l168 lab=NA1}
C {lab_pin.sym} 1140 3000 0 0 {name=l169 lab=VDDD}
C {sky130_fd_pr/pfet_01v8.sym} 1380 3000 0 0 {name=M44 L=0.15 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 2970 0 0 {name=l170 lab=P1AS_p}
C {lab_pin.sym} 1400 3030 0 0 {name=l171 lab=P1AS}
C {lab_pin.sym} 1360 3000 0 0 {name=l172 lab=SEL1B}
C {lab_pin.sym} 1400 3000 0 0 {name=l173 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 1640 3000 0 0 {name=M45 L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 2970 0 0 {name=l174 lab=P1AX}
C {lab_pin.sym} 1660 3030 0 0 {name=l175 lab=VSS}
C {lab_pin.sym} 1620 3000 0 0 {name=l176 lab=NA1}
C {lab_pin.sym} 1660 3000 0 0 {name=l177 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1900 3000 0 0 {name=M46 L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 2970 0 0 {name=l178 lab=P1AX}
C {lab_pin.sym} 1920 3030 0 0 {name=l179 lab=VSS}
C {lab_pin.sym} 1880 3000 0 0 {name=l180 lab=SEL1}
C {lab_pin.sym} 1920 3000 0 0 {name=l181 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2160 3000 0 0 {name=M47 L=0.15 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 2970 0 0 {name=l182 lab=VDDD}
C {lab_pin.sym} 2180 3030 0 0 {name=l183 lab=P1AX_p}
C {lab_pin.sym} 2140 3000 0 0 {name=l184 lab=NA1}
C {lab_pin.sym} 2180 3000 0 0 {name=l185 lab=VDDD}
C {sky130_fd_pr/pfet_01v8.sym} 2420 3000 0 0 {name=M48 L=0.15 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2440 2970 0 0 {name=l186 lab=P1AX_p}
C {lab_pin.sym} 2440 3030 0 0 {name=l187 lab=P1AX}
C {lab_pin.sym} 2400 3000 0 0 {name=l188 lab=SEL1}
C {lab_pin.sym} 2440 3000 0 0 {name=l189 lab=VDDD}
T {select phases, one gate from P1B like P1; 4 bootstrap switches and wire, about 80 fF} 640 3240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 3300 0 0 {name=M49 L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 3270 0 0 {name=l190 lab=P1S}
C {lab_pin.sym} 620 3330 0 0 {name=l191 lab=VSS}
C {lab_pin.sym} 580 3300 0 0 {name=l192 lab=P1B}
C {lab_pin.sym} 620 3300 0 0 {name=l193 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 860 3300 0 0 {name=M50 L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 3270 0 0 {name=l194 lab=P1S}
C {lab_pin.sym} 880 3330 0 0 {name=l195 lab=VSS}
C {lab_pin.sym} 840 3300 0 0 {name=l196 lab=SEL1B}
C {lab_pin.sym} 880 3300 0 0 {name=l197 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1120 3300 0 0 {name=M51 L=0.15 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 3270 0 0 {name=l198 lab=VDDD}
C {lab_pin.sym} 1140 3330 0 0 {name=l199 lab=P1S_p}
C {lab_pin.sym} 1100 3300 0 0 {name=l200 lab=P1B}
C {lab_pin.sym} 1140 3300 0 0 {name=l201 lab=VDDD}
C {sky130_fd_pr/pfet_01v8.sym} 1380 3300 0 0 {name=M52 L=0.15 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 3270 0 0 {name=l202 lab=P1S_p}
C {lab_pin.sym} 1400 3330 0 0 {name=l203 lab=P1S}
C {lab_pin.sym} 1360 3300 0 0 {name=l204 lab=SEL1B}
C {lab_pin.sym} 1400 3300 0 0 {name=l205 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 1640 3300 0 0 {name=M53 L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 3270 0 0 {name=l206 lab=P1X}
C {lab_pin.sym} 1660 3330 0 0 {name=l207 lab=VSS}
C {lab_pin.sym} 1620 3300 0 0 {name=l208 lab=P1B}
C {lab_pin.sym} 1660 3300 0 0 {name=l209 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1900 3300 0 0 {name=M54 L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 3270 0 0 {name=l210 lab=P1X}
C {lab_pin.sym} 1920 3330 0 0 {name=l211 lab=VSS}
C {lab_pin.sym} 1880 3300 0 0 {name=l212 lab=SEL1}
C {lab_pin.sym} 1920 3300 0 0 {name=l213 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2160 3300 0 0 {name=M55 L=0.15 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 3270 0 0 {name=l214 lab=VDDD}
C {lab_pin.sym} 2180 3330 0 0 {name=l215 lab=P1X_p}
C {lab_pin.sym} 2140 3300 0 0 {name=l216 lab=P1B}
C {lab_pin.sym} 2180 3300 0 0 {name=l217 lab=VDDD}
C {sky130_fd_pr/pfet_01v8.sym} 2420 3300 0 0 {name=M56 L=0.15 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2440 3270 0 0 {name=l218 lab=P1X_p}
C {lab_pin.sym} 2440 3330 0 0 {name=l219 lab=P1X}
C {lab_pin.sym} 2400 3300 0 0 {name=l220 lab=SEL1}
C {lab_pin.sym} 2440 3300 0 0 {name=l221 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 3600 0 0 {name=M57 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 3570 0 0 {name=l222 lab=R2}
C {lab_pin.sym} 620 3630 0 0 {name=l223 lab=VSS}
C {lab_pin.sym} 580 3600 0 0 {name=l224 lab=CK}
C {lab_pin.sym} 620 3600 0 0 {name=l225 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 860 3600 0 0 {name=M58 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 3570 0 0 {name=l226 lab=R2}
C {lab_pin.sym} 880 3630 0 0 {name=l227 lab=VSS}
C {lab_pin.sym} 840 3600 0 0 {name=l228 lab=F1}
C {lab_pin.sym} 880 3600 0 0 {name=l229 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1120 3600 0 0 {name=M59 L=0.15 W=3 nf=1 mult=1 ad=0.87 pd=6.58 as=0.87 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 3570 0 0 {name=l230 lab=VDDD}
C {lab_pin.sym} 1140 3630 0 0 {name=l231 lab=R2_p}
C {lab_pin.sym} 1100 3600 0 0 {name=l232 lab=CK}
C {lab_pin.sym} 1140 3600 0 0 {name=l233 lab=VDDD}
C {sky130_fd_pr/pfet_01v8.sym} 1380 3600 0 0 {name=M60 L=0.15 W=3 nf=1 mult=1 ad=0.87 pd=6.58 as=0.87 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 3570 0 0 {name=l234 lab=R2_p}
C {lab_pin.sym} 1400 3630 0 0 {name=l235 lab=R2}
C {lab_pin.sym} 1360 3600 0 0 {name=l236 lab=F1}
C {lab_pin.sym} 1400 3600 0 0 {name=l237 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 3900 0 0 {name=M61 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 3870 0 0 {name=l238 lab=D21}
C {lab_pin.sym} 620 3930 0 0 {name=l239 lab=VSS}
C {lab_pin.sym} 580 3900 0 0 {name=l240 lab=R2}
C {lab_pin.sym} 620 3900 0 0 {name=l241 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 860 3900 0 0 {name=M62 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 3870 0 0 {name=l242 lab=VDDD}
C {lab_pin.sym} 880 3930 0 0 {name=l243 lab=D21}
C {lab_pin.sym} 840 3900 0 0 {name=l244 lab=R2}
C {lab_pin.sym} 880 3900 0 0 {name=l245 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 1120 3900 0 0 {name=M63 L=0.9 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 3870 0 0 {name=l246 lab=D22}
C {lab_pin.sym} 1140 3930 0 0 {name=l247 lab=VSS}
C {lab_pin.sym} 1100 3900 0 0 {name=l248 lab=D21}
C {lab_pin.sym} 1140 3900 0 0 {name=l249 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1380 3900 0 0 {name=M64 L=0.9 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 3870 0 0 {name=l250 lab=VDDD}
C {lab_pin.sym} 1400 3930 0 0 {name=l251 lab=D22}
C {lab_pin.sym} 1360 3900 0 0 {name=l252 lab=D21}
C {lab_pin.sym} 1400 3900 0 0 {name=l253 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 4200 0 0 {name=M65 L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 4170 0 0 {name=l254 lab=P2B}
C {lab_pin.sym} 620 4230 0 0 {name=l255 lab=VSS}
C {lab_pin.sym} 580 4200 0 0 {name=l256 lab=D22}
C {lab_pin.sym} 620 4200 0 0 {name=l257 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 860 4200 0 0 {name=M66 L=0.15 W=4 nf=2 mult=1 ad=0.58 pd=4.58 as=1.16 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 4170 0 0 {name=l258 lab=VDDD}
C {lab_pin.sym} 880 4230 0 0 {name=l259 lab=P2B}
C {lab_pin.sym} 840 4200 0 0 {name=l260 lab=D22}
C {lab_pin.sym} 880 4200 0 0 {name=l261 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 1120 4200 0 0 {name=M67 L=0.15 W=5 nf=2 mult=1 ad=0.725 pd=5.58 as=1.45 ps=11.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 4170 0 0 {name=l262 lab=P2}
C {lab_pin.sym} 1140 4230 0 0 {name=l263 lab=VSS}
C {lab_pin.sym} 1100 4200 0 0 {name=l264 lab=P2B}
C {lab_pin.sym} 1140 4200 0 0 {name=l265 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1380 4200 0 0 {name=M68 L=0.15 W=10 nf=4 mult=1 ad=1.45 pd=11.16 as=2.175 ps=16.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 4170 0 0 {name=l266 lab=VDDD}
C {lab_pin.sym} 1400 4230 0 0 {name=l267 lab=P2}
C {lab_pin.sym} 1360 4200 0 0 {name=l268 lab=P2B}
C {lab_pin.sym} 1400 4200 0 0 {name=l269 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 4500 0 0 {name=M69 L=3.5 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 4470 0 0 {name=l270 lab=F2}
C {lab_pin.sym} 620 4530 0 0 {name=l271 lab=VSS}
C {lab_pin.sym} 580 4500 0 0 {name=l272 lab=P2B}
C {lab_pin.sym} 620 4500 0 0 {name=l273 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 860 4500 0 0 {name=M70 L=3.5 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 4470 0 0 {name=l274 lab=VDDD}
C {lab_pin.sym} 880 4530 0 0 {name=l275 lab=F2}
C {lab_pin.sym} 840 4500 0 0 {name=l276 lab=P2B}
C {lab_pin.sym} 880 4500 0 0 {name=l277 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 4800 0 0 {name=M71 L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 4770 0 0 {name=l278 lab=NA2_n}
C {lab_pin.sym} 620 4830 0 0 {name=l279 lab=VSS}
C {lab_pin.sym} 580 4800 0 0 {name=l280 lab=R2}
C {lab_pin.sym} 620 4800 0 0 {name=l281 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 860 4800 0 0 {name=M72 L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 4770 0 0 {name=l282 lab=NA2}
C {lab_pin.sym} 880 4830 0 0 {name=l283 lab=NA2_n}
C {lab_pin.sym} 840 4800 0 0 {name=l284 lab=P2}
C {lab_pin.sym} 880 4800 0 0 {name=l285 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1120 4800 0 0 {name=M73 L=0.15 W=3 nf=1 mult=1 ad=0.87 pd=6.58 as=0.87 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 4770 0 0 {name=l286 lab=VDDD}
C {lab_pin.sym} 1140 4830 0 0 {name=l287 lab=NA2}
C {lab_pin.sym} 1100 4800 0 0 {name=l288 lab=R2}
C {lab_pin.sym} 1140 4800 0 0 {name=l289 lab=VDDD}
C {sky130_fd_pr/pfet_01v8.sym} 1380 4800 0 0 {name=M74 L=0.15 W=3 nf=1 mult=1 ad=0.87 pd=6.58 as=0.87 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 4770 0 0 {name=l290 lab=VDDD}
C {lab_pin.sym} 1400 4830 0 0 {name=l291 lab=NA2}
C {lab_pin.sym} 1360 4800 0 0 {name=l292 lab=P2}
C {lab_pin.sym} 1400 4800 0 0 {name=l293 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 1640 4800 0 0 {name=M75 L=0.15 W=3 nf=1 mult=1 ad=0.87 pd=6.58 as=0.87 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 4770 0 0 {name=l294 lab=P2A}
C {lab_pin.sym} 1660 4830 0 0 {name=l295 lab=VSS}
C {lab_pin.sym} 1620 4800 0 0 {name=l296 lab=NA2}
C {lab_pin.sym} 1660 4800 0 0 {name=l297 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1900 4800 0 0 {name=M76 L=0.15 W=6 nf=2 mult=1 ad=0.87 pd=6.58 as=1.74 ps=13.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 4770 0 0 {name=l298 lab=VDDD}
C {lab_pin.sym} 1920 4830 0 0 {name=l299 lab=P2A}
C {lab_pin.sym} 1880 4800 0 0 {name=l300 lab=NA2}
C {lab_pin.sym} 1920 4800 0 0 {name=l301 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 5100 0 0 {name=M77 L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 5070 0 0 {name=l302 lab=P2AS}
C {lab_pin.sym} 620 5130 0 0 {name=l303 lab=VSS}
C {lab_pin.sym} 580 5100 0 0 {name=l304 lab=NA2}
C {lab_pin.sym} 620 5100 0 0 {name=l305 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 860 5100 0 0 {name=M78 L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 5070 0 0 {name=l306 lab=P2AS}
C {lab_pin.sym} 880 5130 0 0 {name=l307 lab=VSS}
C {lab_pin.sym} 840 5100 0 0 {name=l308 lab=SEL2B}
C {lab_pin.sym} 880 5100 0 0 {name=l309 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1120 5100 0 0 {name=M79 L=0.15 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 5070 0 0 {name=l310 lab=VDDD}
C {lab_pin.sym} 1140 5130 0 0 {name=l311 lab=P2AS_p}
C {lab_pin.sym} 1100 5100 0 0 {name=l312 lab=NA2}
C {lab_pin.sym} 1140 5100 0 0 {name=l313 lab=VDDD}
C {sky130_fd_pr/pfet_01v8.sym} 1380 5100 0 0 {name=M80 L=0.15 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 5070 0 0 {name=l314 lab=P2AS_p}
C {lab_pin.sym} 1400 5130 0 0 {name=l315 lab=P2AS}
C {lab_pin.sym} 1360 5100 0 0 {name=l316 lab=SEL2B}
C {lab_pin.sym} 1400 5100 0 0 {name=l317 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 1640 5100 0 0 {name=M81 L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 5070 0 0 {name=l318 lab=P2AX}
C {lab_pin.sym} 1660 5130 0 0 {name=l319 lab=VSS}
C {lab_pin.sym} 1620 5100 0 0 {name=l320 lab=NA2}
C {lab_pin.sym} 1660 5100 0 0 {name=l321 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1900 5100 0 0 {name=M82 L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 5070 0 0 {name=l322 lab=P2AX}
C {lab_pin.sym} 1920 5130 0 0 {name=l323 lab=VSS}
C {lab_pin.sym} 1880 5100 0 0 {name=l324 lab=SEL2}
C {lab_pin.sym} 1920 5100 0 0 {name=l325 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2160 5100 0 0 {name=M83 L=0.15 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 5070 0 0 {name=l326 lab=VDDD}
C {lab_pin.sym} 2180 5130 0 0 {name=l327 lab=P2AX_p}
C {lab_pin.sym} 2140 5100 0 0 {name=l328 lab=NA2}
C {lab_pin.sym} 2180 5100 0 0 {name=l329 lab=VDDD}
C {sky130_fd_pr/pfet_01v8.sym} 2420 5100 0 0 {name=M84 L=0.15 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2440 5070 0 0 {name=l330 lab=P2AX_p}
C {lab_pin.sym} 2440 5130 0 0 {name=l331 lab=P2AX}
C {lab_pin.sym} 2400 5100 0 0 {name=l332 lab=SEL2}
C {lab_pin.sym} 2440 5100 0 0 {name=l333 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 5400 0 0 {name=M85 L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 5370 0 0 {name=l334 lab=P2S}
C {lab_pin.sym} 620 5430 0 0 {name=l335 lab=VSS}
C {lab_pin.sym} 580 5400 0 0 {name=l336 lab=P2B}
C {lab_pin.sym} 620 5400 0 0 {name=l337 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 860 5400 0 0 {name=M86 L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 5370 0 0 {name=l338 lab=P2S}
C {lab_pin.sym} 880 5430 0 0 {name=l339 lab=VSS}
C {lab_pin.sym} 840 5400 0 0 {name=l340 lab=SEL2B}
C {lab_pin.sym} 880 5400 0 0 {name=l341 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1120 5400 0 0 {name=M87 L=0.15 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 5370 0 0 {name=l342 lab=VDDD}
C {lab_pin.sym} 1140 5430 0 0 {name=l343 lab=P2S_p}
C {lab_pin.sym} 1100 5400 0 0 {name=l344 lab=P2B}
C {lab_pin.sym} 1140 5400 0 0 {name=l345 lab=VDDD}
C {sky130_fd_pr/pfet_01v8.sym} 1380 5400 0 0 {name=M88 L=0.15 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 5370 0 0 {name=l346 lab=P2S_p}
C {lab_pin.sym} 1400 5430 0 0 {name=l347 lab=P2S}
C {lab_pin.sym} 1360 5400 0 0 {name=l348 lab=SEL2B}
C {lab_pin.sym} 1400 5400 0 0 {name=l349 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 1640 5400 0 0 {name=M89 L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 5370 0 0 {name=l350 lab=P2X}
C {lab_pin.sym} 1660 5430 0 0 {name=l351 lab=VSS}
C {lab_pin.sym} 1620 5400 0 0 {name=l352 lab=P2B}
C {lab_pin.sym} 1660 5400 0 0 {name=l353 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1900 5400 0 0 {name=M90 L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 5370 0 0 {name=l354 lab=P2X}
C {lab_pin.sym} 1920 5430 0 0 {name=l355 lab=VSS}
C {lab_pin.sym} 1880 5400 0 0 {name=l356 lab=SEL2}
C {lab_pin.sym} 1920 5400 0 0 {name=l357 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2160 5400 0 0 {name=M91 L=0.15 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 5370 0 0 {name=l358 lab=VDDD}
C {lab_pin.sym} 2180 5430 0 0 {name=l359 lab=P2X_p}
C {lab_pin.sym} 2140 5400 0 0 {name=l360 lab=P2B}
C {lab_pin.sym} 2180 5400 0 0 {name=l361 lab=VDDD}
C {sky130_fd_pr/pfet_01v8.sym} 2420 5400 0 0 {name=M92 L=0.15 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2440 5370 0 0 {name=l362 lab=P2X_p}
C {lab_pin.sym} 2440 5430 0 0 {name=l363 lab=P2X}
C {lab_pin.sym} 2400 5400 0 0 {name=l364 lab=SEL2}
C {lab_pin.sym} 2440 5400 0 0 {name=l365 lab=VDDD}
T {divide by 2: SEL2 copies SEL1 in P1, SEL1 takes the inverse of SEL2 in P2; the TG outputs hold for one phase only} 640 5640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 5700 0 0 {name=M93 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 5670 0 0 {name=l366 lab=SM}
C {lab_pin.sym} 620 5730 0 0 {name=l367 lab=SEL1}
C {lab_pin.sym} 580 5700 0 0 {name=l368 lab=P1}
C {lab_pin.sym} 620 5700 0 0 {name=l369 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 860 5700 0 0 {name=M94 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 5670 0 0 {name=l370 lab=SEL1}
C {lab_pin.sym} 880 5730 0 0 {name=l371 lab=SM}
C {lab_pin.sym} 840 5700 0 0 {name=l372 lab=P1B}
C {lab_pin.sym} 880 5700 0 0 {name=l373 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 1120 5700 0 0 {name=M95 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 5670 0 0 {name=l374 lab=SEL2B}
C {lab_pin.sym} 1140 5730 0 0 {name=l375 lab=VSS}
C {lab_pin.sym} 1100 5700 0 0 {name=l376 lab=SM}
C {lab_pin.sym} 1140 5700 0 0 {name=l377 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1380 5700 0 0 {name=M96 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 5670 0 0 {name=l378 lab=VDDD}
C {lab_pin.sym} 1400 5730 0 0 {name=l379 lab=SEL2B}
C {lab_pin.sym} 1360 5700 0 0 {name=l380 lab=SM}
C {lab_pin.sym} 1400 5700 0 0 {name=l381 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 1640 5700 0 0 {name=M97 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 5670 0 0 {name=l382 lab=SEL2}
C {lab_pin.sym} 1660 5730 0 0 {name=l383 lab=VSS}
C {lab_pin.sym} 1620 5700 0 0 {name=l384 lab=SEL2B}
C {lab_pin.sym} 1660 5700 0 0 {name=l385 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1900 5700 0 0 {name=M98 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 5670 0 0 {name=l386 lab=VDDD}
C {lab_pin.sym} 1920 5730 0 0 {name=l387 lab=SEL2}
C {lab_pin.sym} 1880 5700 0 0 {name=l388 lab=SEL2B}
C {lab_pin.sym} 1920 5700 0 0 {name=l389 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 6000 0 0 {name=M99 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 5970 0 0 {name=l390 lab=SS}
C {lab_pin.sym} 620 6030 0 0 {name=l391 lab=SEL2B}
C {lab_pin.sym} 580 6000 0 0 {name=l392 lab=P2}
C {lab_pin.sym} 620 6000 0 0 {name=l393 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 860 6000 0 0 {name=M100 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 5970 0 0 {name=l394 lab=SEL2B}
C {lab_pin.sym} 880 6030 0 0 {name=l395 lab=SS}
C {lab_pin.sym} 840 6000 0 0 {name=l396 lab=P2B}
C {lab_pin.sym} 880 6000 0 0 {name=l397 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 1120 6000 0 0 {name=M101 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 5970 0 0 {name=l398 lab=SEL1B}
C {lab_pin.sym} 1140 6030 0 0 {name=l399 lab=VSS}
C {lab_pin.sym} 1100 6000 0 0 {name=l400 lab=SS}
C {lab_pin.sym} 1140 6000 0 0 {name=l401 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1380 6000 0 0 {name=M102 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 5970 0 0 {name=l402 lab=VDDD}
C {lab_pin.sym} 1400 6030 0 0 {name=l403 lab=SEL1B}
C {lab_pin.sym} 1360 6000 0 0 {name=l404 lab=SS}
C {lab_pin.sym} 1400 6000 0 0 {name=l405 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 1640 6000 0 0 {name=M103 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 5970 0 0 {name=l406 lab=SEL1}
C {lab_pin.sym} 1660 6030 0 0 {name=l407 lab=VSS}
C {lab_pin.sym} 1620 6000 0 0 {name=l408 lab=SEL1B}
C {lab_pin.sym} 1660 6000 0 0 {name=l409 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1900 6000 0 0 {name=M104 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 5970 0 0 {name=l410 lab=VDDD}
C {lab_pin.sym} 1920 6030 0 0 {name=l411 lab=SEL1}
C {lab_pin.sym} 1880 6000 0 0 {name=l412 lab=SEL1B}
C {lab_pin.sym} 1920 6000 0 0 {name=l413 lab=VDDD}
T {strobe: while both advanced phases are low TV is discharged; it then charges through the resistor and ends the strobe about 25 ns later} 640 6240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 6300 0 0 {name=M105 L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 6270 0 0 {name=l414 lab=TV}
C {lab_pin.sym} 620 6330 0 0 {name=l415 lab=TD}
C {lab_pin.sym} 580 6300 0 0 {name=l416 lab=NA1}
C {lab_pin.sym} 620 6300 0 0 {name=l417 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 860 6300 0 0 {name=M106 L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 6270 0 0 {name=l418 lab=TD}
C {lab_pin.sym} 880 6330 0 0 {name=l419 lab=VSS}
C {lab_pin.sym} 840 6300 0 0 {name=l420 lab=NA2}
C {lab_pin.sym} 880 6300 0 0 {name=l421 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 6300 0 0 {name=C106 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1120 6270 0 0 {name=l422 lab=TV}
C {lab_pin.sym} 1120 6330 0 0 {name=l423 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1380 6300 0 0 {name=R107 L=270 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1380 6270 0 0 {name=l424 lab=VDDD}
C {lab_pin.sym} 1380 6330 0 0 {name=l425 lab=TV}
C {lab_pin.sym} 1360 6300 0 0 {name=l426 lab=VSS}
T {TV slicer; the small pmos pulls TV up once TH falls, so the strobe ends with a sharp edge} 640 6540 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 6600 0 0 {name=M109 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 6570 0 0 {name=l427 lab=TH}
C {lab_pin.sym} 620 6630 0 0 {name=l428 lab=VSS}
C {lab_pin.sym} 580 6600 0 0 {name=l429 lab=TV}
C {lab_pin.sym} 620 6600 0 0 {name=l430 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 860 6600 0 0 {name=M110 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 6570 0 0 {name=l431 lab=VDDD}
C {lab_pin.sym} 880 6630 0 0 {name=l432 lab=TH}
C {lab_pin.sym} 840 6600 0 0 {name=l433 lab=TV}
C {lab_pin.sym} 880 6600 0 0 {name=l434 lab=VDDD}
C {sky130_fd_pr/pfet_01v8.sym} 1120 6600 0 0 {name=M111 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 6570 0 0 {name=l435 lab=VDDD}
C {lab_pin.sym} 1140 6630 0 0 {name=l436 lab=TV}
C {lab_pin.sym} 1100 6600 0 0 {name=l437 lab=TH}
C {lab_pin.sym} 1140 6600 0 0 {name=l438 lab=VDDD}
T {STROBE = TH or (NA1 and NA2); comparator and wire, about 60 fF} 640 6840 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 6900 0 0 {name=M112 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 6870 0 0 {name=l439 lab=SB}
C {lab_pin.sym} 620 6930 0 0 {name=l440 lab=VSS}
C {lab_pin.sym} 580 6900 0 0 {name=l441 lab=TH}
C {lab_pin.sym} 620 6900 0 0 {name=l442 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 860 6900 0 0 {name=M113 L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 6870 0 0 {name=l443 lab=SB}
C {lab_pin.sym} 880 6930 0 0 {name=l444 lab=SN}
C {lab_pin.sym} 840 6900 0 0 {name=l445 lab=NA1}
C {lab_pin.sym} 880 6900 0 0 {name=l446 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1120 6900 0 0 {name=M114 L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 6870 0 0 {name=l447 lab=SN}
C {lab_pin.sym} 1140 6930 0 0 {name=l448 lab=VSS}
C {lab_pin.sym} 1100 6900 0 0 {name=l449 lab=NA2}
C {lab_pin.sym} 1140 6900 0 0 {name=l450 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1380 6900 0 0 {name=M115 L=0.15 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 6870 0 0 {name=l451 lab=VDDD}
C {lab_pin.sym} 1400 6930 0 0 {name=l452 lab=SP}
C {lab_pin.sym} 1360 6900 0 0 {name=l453 lab=TH}
C {lab_pin.sym} 1400 6900 0 0 {name=l454 lab=VDDD}
C {sky130_fd_pr/pfet_01v8.sym} 1640 6900 0 0 {name=M116 L=0.15 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 6870 0 0 {name=l455 lab=SP}
C {lab_pin.sym} 1660 6930 0 0 {name=l456 lab=SB}
C {lab_pin.sym} 1620 6900 0 0 {name=l457 lab=NA1}
C {lab_pin.sym} 1660 6900 0 0 {name=l458 lab=VDDD}
C {sky130_fd_pr/pfet_01v8.sym} 1900 6900 0 0 {name=M117 L=0.15 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 6870 0 0 {name=l459 lab=SP}
C {lab_pin.sym} 1920 6930 0 0 {name=l460 lab=SB}
C {lab_pin.sym} 1880 6900 0 0 {name=l461 lab=NA2}
C {lab_pin.sym} 1920 6900 0 0 {name=l462 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 2160 6900 0 0 {name=M118 L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 6870 0 0 {name=l463 lab=STROBE}
C {lab_pin.sym} 2180 6930 0 0 {name=l464 lab=VSS}
C {lab_pin.sym} 2140 6900 0 0 {name=l465 lab=SB}
C {lab_pin.sym} 2180 6900 0 0 {name=l466 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2420 6900 0 0 {name=M119 L=0.15 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2440 6870 0 0 {name=l467 lab=VDDD}
C {lab_pin.sym} 2440 6930 0 0 {name=l468 lab=STROBE}
C {lab_pin.sym} 2400 6900 0 0 {name=l469 lab=SB}
C {lab_pin.sym} 2440 6900 0 0 {name=l470 lab=VDDD}
T {resonator clear: RSTA in P2 and RSTB in P1 while RST is high; 8 switch enables (4 bootstrapped), under 115 fF} 640 7140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 7200 0 0 {name=M120 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 7170 0 0 {name=l471 lab=RSTN}
C {lab_pin.sym} 620 7230 0 0 {name=l472 lab=VSS}
C {lab_pin.sym} 580 7200 0 0 {name=l473 lab=RST}
C {lab_pin.sym} 620 7200 0 0 {name=l474 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 860 7200 0 0 {name=M121 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 7170 0 0 {name=l475 lab=VDDD}
C {lab_pin.sym} 880 7230 0 0 {name=l476 lab=RSTN}
C {lab_pin.sym} 840 7200 0 0 {name=l477 lab=RST}
C {lab_pin.sym} 880 7200 0 0 {name=l478 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 1120 7200 0 0 {name=M122 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 7170 0 0 {name=l479 lab=RSTA}
C {lab_pin.sym} 1140 7230 0 0 {name=l480 lab=VSS}
C {lab_pin.sym} 1100 7200 0 0 {name=l481 lab=RSTN}
C {lab_pin.sym} 1140 7200 0 0 {name=l482 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1380 7200 0 0 {name=M123 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 7170 0 0 {name=l483 lab=RSTA}
C {lab_pin.sym} 1400 7230 0 0 {name=l484 lab=VSS}
C {lab_pin.sym} 1360 7200 0 0 {name=l485 lab=P2B}
C {lab_pin.sym} 1400 7200 0 0 {name=l486 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1640 7200 0 0 {name=M124 L=0.15 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 7170 0 0 {name=l487 lab=VDDD}
C {lab_pin.sym} 1660 7230 0 0 {name=l488 lab=RSTA_p}
C {lab_pin.sym} 1620 7200 0 0 {name=l489 lab=RSTN}
C {lab_pin.sym} 1660 7200 0 0 {name=l490 lab=VDDD}
C {sky130_fd_pr/pfet_01v8.sym} 1900 7200 0 0 {name=M125 L=0.15 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 7170 0 0 {name=l491 lab=RSTA_p}
C {lab_pin.sym} 1920 7230 0 0 {name=l492 lab=RSTA}
C {lab_pin.sym} 1880 7200 0 0 {name=l493 lab=P2B}
C {lab_pin.sym} 1920 7200 0 0 {name=l494 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 2160 7200 0 0 {name=M126 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 7170 0 0 {name=l495 lab=RSTB}
C {lab_pin.sym} 2180 7230 0 0 {name=l496 lab=VSS}
C {lab_pin.sym} 2140 7200 0 0 {name=l497 lab=RSTN}
C {lab_pin.sym} 2180 7200 0 0 {name=l498 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2420 7200 0 0 {name=M127 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2440 7170 0 0 {name=l499 lab=RSTB}
C {lab_pin.sym} 2440 7230 0 0 {name=l500 lab=VSS}
C {lab_pin.sym} 2400 7200 0 0 {name=l501 lab=P1B}
C {lab_pin.sym} 2440 7200 0 0 {name=l502 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 7500 0 0 {name=M128 L=0.15 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 7470 0 0 {name=l503 lab=VDDD}
C {lab_pin.sym} 620 7530 0 0 {name=l504 lab=RSTB_p}
C {lab_pin.sym} 580 7500 0 0 {name=l505 lab=RSTN}
C {lab_pin.sym} 620 7500 0 0 {name=l506 lab=VDDD}
C {sky130_fd_pr/pfet_01v8.sym} 860 7500 0 0 {name=M129 L=0.15 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 7470 0 0 {name=l507 lab=RSTB_p}
C {lab_pin.sym} 880 7530 0 0 {name=l508 lab=RSTB}
C {lab_pin.sym} 840 7500 0 0 {name=l509 lab=P1B}
C {lab_pin.sym} 880 7500 0 0 {name=l510 lab=VDDD}
