v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -1400 -1200 0 0 {name=p1 lab=INP}
C {ipin.sym} -1400 -1160 0 0 {name=p2 lab=INN}
C {opin.sym} -1400 -1120 0 0 {name=p3 lab=OUTP}
C {opin.sym} -1400 -1080 0 0 {name=p4 lab=OUTN}
C {iopin.sym} -1400 -1040 0 0 {name=p5 lab=VCM}
C {iopin.sym} -1400 -1000 0 0 {name=p6 lab=IBIAS}
C {ipin.sym} -1400 -960 0 0 {name=p7 lab=P1}
C {ipin.sym} -1400 -920 0 0 {name=p8 lab=P1B}
C {ipin.sym} -1400 -880 0 0 {name=p9 lab=P2}
C {ipin.sym} -1400 -840 0 0 {name=p10 lab=P2B}
C {iopin.sym} -1400 -720 0 0 {name=p13 lab=CMC}
C {iopin.sym} -1400 -680 0 0 {name=p14 lab=CMG}
C {iopin.sym} -1400 -800 0 0 {name=p11 lab=VDDA}
C {iopin.sym} -1400 -760 0 0 {name=p12 lab=VSS}
T {bias from IBIAS} -1000 -1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1000 -1200 0 0 {name=MB1 L=1 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -980 -1230 0 0 {name=l1 lab=VDDA}
C {lab_pin.sym} -980 -1170 0 0 {name=l2 lab=IBIAS}
C {lab_pin.sym} -1020 -1200 0 0 {name=l3 lab=IBIAS}
C {lab_pin.sym} -980 -1200 0 0 {name=l4 lab=VDDA}
T {IBIAS diode, 10 uA out of the pin into the bias cell} -950 -1210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -600 -1200 0 0 {name=MT L=1 W=48 nf=8 mult=1 ad=6.96 pd=50.32 as=8.7 ps=62.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 -1230 0 0 {name=l5 lab=VDDA}
C {lab_pin.sym} -580 -1170 0 0 {name=l6 lab=TAIL}
C {lab_pin.sym} -620 -1200 0 0 {name=l7 lab=IBIAS}
C {lab_pin.sym} -580 -1200 0 0 {name=l8 lab=VDDA}
T {tail 100 uA (12x), sets the slew over CC} -550 -1210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -1200 0 0 {name=MB2 L=1 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -1230 0 0 {name=l9 lab=VDDA}
C {lab_pin.sym} -180 -1170 0 0 {name=l10 lab=VB}
C {lab_pin.sym} -220 -1200 0 0 {name=l11 lab=IBIAS}
C {lab_pin.sym} -180 -1200 0 0 {name=l12 lab=VDDA}
T {10 uA into the CMFB replica} -150 -1210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -1200 0 0 {name=MNB L=1 W=12 nf=1 mult=1 ad=3.48 pd=24.58 as=3.48 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -1230 0 0 {name=l13 lab=VB}
C {lab_pin.sym} 220 -1170 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 180 -1200 0 0 {name=l15 lab=VB}
C {lab_pin.sym} 220 -1200 0 0 {name=l16 lab=VSS}
T {M6B replica, VB is the CMFB reference} 250 -1210 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -1200 0 0 {name=CVB model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 -1230 0 0 {name=l25 lab=VB}
C {lab_pin.sym} 1400 -1170 0 0 {name=l26 lab=VSS}
T {reservoir for the refresh charge} 1450 -1210 0 0 0.2 0.2 {}
T {input stage} -1000 -1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1000 -900 0 0 {name=MIP L=1 W=64 nf=8 mult=1 ad=9.28 pd=66.32 as=11.6 ps=82.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -980 -930 0 0 {name=l27 lab=TAIL}
C {lab_pin.sym} -980 -870 0 0 {name=l28 lab=D1P}
C {lab_pin.sym} -1020 -900 0 0 {name=l29 lab=INP}
C {lab_pin.sym} -980 -900 0 0 {name=l30 lab=TAIL}
T {LVT pair with its n-well on TAIL, so the tail keeps 0.2 V at ss_cold with inputs at 0.35 V} -950 -910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -600 -900 0 0 {name=MIN L=1 W=64 nf=8 mult=1 ad=9.28 pd=66.32 as=11.6 ps=82.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -580 -930 0 0 {name=l31 lab=TAIL}
C {lab_pin.sym} -580 -870 0 0 {name=l32 lab=D1N}
C {lab_pin.sym} -620 -900 0 0 {name=l33 lab=INN}
C {lab_pin.sym} -580 -900 0 0 {name=l34 lab=TAIL}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -200 -900 0 0 {name=MLP L=1 W=10 nf=8 mult=1 ad=1.45 pd=12.32 as=1.8125 ps=15.4 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -180 -930 0 0 {name=l35 lab=D1P}
C {lab_pin.sym} -180 -870 0 0 {name=l36 lab=VSS}
C {lab_pin.sym} -220 -900 0 0 {name=l37 lab=CMS}
C {lab_pin.sym} -180 -900 0 0 {name=l38 lab=VSS}
T {loads, CM diode through RLP and RLN} -150 -910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -900 0 0 {name=MLN L=1 W=10 nf=8 mult=1 ad=1.45 pd=12.32 as=1.8125 ps=15.4 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -930 0 0 {name=l39 lab=D1N}
C {lab_pin.sym} 220 -870 0 0 {name=l40 lab=VSS}
C {lab_pin.sym} 180 -900 0 0 {name=l41 lab=CMS}
C {lab_pin.sym} 220 -900 0 0 {name=l42 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 -900 0 0 {name=RLP L=50 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 600 -930 0 0 {name=l43 lab=D1P}
C {lab_pin.sym} 600 -870 0 0 {name=l44 lab=CMS}
C {lab_pin.sym} 580 -900 0 0 {name=l45 lab=VSS}
T {first-stage CM sense, 50 kohm, so the loads hold the D1 common mode past the CM crossover} 650 -910 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 -900 0 0 {name=RLN L=50 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1000 -930 0 0 {name=l46 lab=D1N}
C {lab_pin.sym} 1000 -870 0 0 {name=l47 lab=CMS}
C {lab_pin.sym} 980 -900 0 0 {name=l48 lab=VSS}
T {class-AB output stage} -1000 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1000 -600 0 0 {name=M6AP L=1 W=30 nf=24 mult=1 ad=4.35 pd=36.96 as=4.7125 ps=40.04 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -980 -630 0 0 {name=l49 lab=OUTP}
C {lab_pin.sym} -980 -570 0 0 {name=l50 lab=VSS}
C {lab_pin.sym} -1020 -600 0 0 {name=l51 lab=D1P}
C {lab_pin.sym} -980 -600 0 0 {name=l52 lab=VSS}
T {pull-down, 3x mirror of MLP} -950 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -600 -600 0 0 {name=M6BP L=1 W=50 nf=5 mult=1 ad=8.7 pd=61.74 as=8.7 ps=61.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -580 -630 0 0 {name=l53 lab=OUTP}
C {lab_pin.sym} -580 -570 0 0 {name=l54 lab=VSS}
C {lab_pin.sym} -620 -600 0 0 {name=l55 lab=CMG}
C {lab_pin.sym} -580 -600 0 0 {name=l56 lab=VSS}
T {CMFB sink, 42 uA at CMG = VB, CMG joined to CMC one level up} -550 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -600 0 0 {name=M7P L=0.75 W=120 nf=16 mult=1 ad=17.4 pd=124.64 as=19.575 ps=140.22 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -630 0 0 {name=l57 lab=VDDA}
C {lab_pin.sym} -180 -570 0 0 {name=l58 lab=OUTP}
C {lab_pin.sym} -220 -600 0 0 {name=l59 lab=G7P}
C {lab_pin.sym} -180 -600 0 0 {name=l60 lab=VDDA}
T {pull-up, 200 uA, 2x mirror of MPDP, so its gate-source voltage is held against VDDA} -150 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -600 0 0 {name=MNMP L=1 W=20 nf=16 mult=1 ad=2.9 pd=24.64 as=3.2625 ps=27.72 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -630 0 0 {name=l61 lab=G7P}
C {lab_pin.sym} 220 -570 0 0 {name=l62 lab=VSS}
C {lab_pin.sym} 180 -600 0 0 {name=l63 lab=D1N}
C {lab_pin.sym} 220 -600 0 0 {name=l64 lab=VSS}
T {twice MLN from the other side: the pull-up is driven across, so the differential drive adds} 250 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -600 0 0 {name=MPDP L=0.75 W=60 nf=8 mult=1 ad=8.7 pd=62.32 as=10.875 ps=77.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -630 0 0 {name=l65 lab=VDDA}
C {lab_pin.sym} 620 -570 0 0 {name=l233 lab=G7P}
C {lab_pin.sym} 580 -600 0 0 {name=l234 lab=G7P}
C {lab_pin.sym} 620 -600 0 0 {name=l235 lab=VDDA}
T {diode referenced to VDDA} 650 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -600 0 0 {name=CCP model=cap_mim_m3_1 W=22.5 L=22.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 -630 0 0 {name=l66 lab=OUTP}
C {lab_pin.sym} 1000 -570 0 0 {name=l67 lab=ZP}
T {Miller, 1.0 pF} 1050 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1400 -600 0 0 {name=RZP L=0.55 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1400 -630 0 0 {name=l68 lab=ZP}
C {lab_pin.sym} 1400 -570 0 0 {name=l69 lab=D1P}
C {lab_pin.sym} 1380 -600 0 0 {name=l70 lab=VSS}
T {1.6 kohm nulling resistor, the shortest body that draws clean} 1450 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1000 -300 0 0 {name=M6AN L=1 W=30 nf=24 mult=1 ad=4.35 pd=36.96 as=4.7125 ps=40.04 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -980 -330 0 0 {name=l71 lab=OUTN}
C {lab_pin.sym} -980 -270 0 0 {name=l72 lab=VSS}
C {lab_pin.sym} -1020 -300 0 0 {name=l73 lab=D1N}
C {lab_pin.sym} -980 -300 0 0 {name=l74 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -600 -300 0 0 {name=M6BN L=1 W=50 nf=5 mult=1 ad=8.7 pd=61.74 as=8.7 ps=61.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -580 -330 0 0 {name=l75 lab=OUTN}
C {lab_pin.sym} -580 -270 0 0 {name=l76 lab=VSS}
C {lab_pin.sym} -620 -300 0 0 {name=l77 lab=CMG}
C {lab_pin.sym} -580 -300 0 0 {name=l78 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -200 -300 0 0 {name=M7N L=0.75 W=120 nf=16 mult=1 ad=17.4 pd=124.64 as=19.575 ps=140.22 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -330 0 0 {name=l79 lab=VDDA}
C {lab_pin.sym} -180 -270 0 0 {name=l80 lab=OUTN}
C {lab_pin.sym} -220 -300 0 0 {name=l81 lab=G7N}
C {lab_pin.sym} -180 -300 0 0 {name=l82 lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -300 0 0 {name=MNMN L=1 W=20 nf=16 mult=1 ad=2.9 pd=24.64 as=3.2625 ps=27.72 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -330 0 0 {name=l83 lab=G7N}
C {lab_pin.sym} 220 -270 0 0 {name=l84 lab=VSS}
C {lab_pin.sym} 180 -300 0 0 {name=l85 lab=D1P}
C {lab_pin.sym} 220 -300 0 0 {name=l86 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=MPDN L=0.75 W=60 nf=8 mult=1 ad=8.7 pd=62.32 as=10.875 ps=77.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -330 0 0 {name=l87 lab=VDDA}
C {lab_pin.sym} 620 -270 0 0 {name=l236 lab=G7N}
C {lab_pin.sym} 580 -300 0 0 {name=l237 lab=G7N}
C {lab_pin.sym} 620 -300 0 0 {name=l238 lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -300 0 0 {name=CCN model=cap_mim_m3_1 W=22.5 L=22.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 -330 0 0 {name=l88 lab=OUTN}
C {lab_pin.sym} 1000 -270 0 0 {name=l89 lab=ZN}
C {sky130_fd_pr/res_high_po_0p35.sym} 1400 -300 0 0 {name=RZN L=0.55 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1400 -330 0 0 {name=l90 lab=ZN}
C {lab_pin.sym} 1400 -270 0 0 {name=l91 lab=D1N}
C {lab_pin.sym} 1380 -300 0 0 {name=l92 lab=VSS}
T {SC CMFB, set A refreshed in P1 and set B in P2} -1000 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1000 100 0 0 {name=CSP model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} -1000 70 0 0 {name=l93 lab=OUTP}
C {lab_pin.sym} -1000 130 0 0 {name=l94 lab=CMC}
T {sense, 0.2 pF} -950 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -600 100 0 0 {name=CSN model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} -600 70 0 0 {name=l95 lab=OUTN}
C {lab_pin.sym} -600 130 0 0 {name=l96 lab=CMC}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1000 400 0 0 {name=CRAP model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} -1000 370 0 0 {name=l97 lab=TAP}
C {lab_pin.sym} -1000 430 0 0 {name=l98 lab=BAP}
T {refresh, 0.1 pF} -950 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -600 400 0 0 {name=MNOAP L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 370 0 0 {name=l99 lab=TAP}
C {lab_pin.sym} -580 430 0 0 {name=l100 lab=OUTP}
C {lab_pin.sym} -620 400 0 0 {name=l101 lab=P2}
C {lab_pin.sym} -580 400 0 0 {name=l102 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -300 400 0 0 {name=MPOAP L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 370 0 0 {name=l103 lab=TAP}
C {lab_pin.sym} -280 430 0 0 {name=l104 lab=OUTP}
C {lab_pin.sym} -320 400 0 0 {name=l105 lab=P2B}
C {lab_pin.sym} -280 400 0 0 {name=l106 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 100 400 0 0 {name=MNVAP L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 370 0 0 {name=l107 lab=TAP}
C {lab_pin.sym} 120 430 0 0 {name=l108 lab=VCM}
C {lab_pin.sym} 80 400 0 0 {name=l109 lab=P1}
C {lab_pin.sym} 120 400 0 0 {name=l110 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 400 0 0 {name=MPVAP L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l111 lab=TAP}
C {lab_pin.sym} 420 430 0 0 {name=l112 lab=VCM}
C {lab_pin.sym} 380 400 0 0 {name=l113 lab=P1B}
C {lab_pin.sym} 420 400 0 0 {name=l114 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=MNCAP L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=l115 lab=BAP}
C {lab_pin.sym} 820 430 0 0 {name=l116 lab=CMC}
C {lab_pin.sym} 780 400 0 0 {name=l117 lab=P2}
C {lab_pin.sym} 820 400 0 0 {name=l118 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1100 400 0 0 {name=MPCAP L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 370 0 0 {name=l119 lab=BAP}
C {lab_pin.sym} 1120 430 0 0 {name=l120 lab=CMC}
C {lab_pin.sym} 1080 400 0 0 {name=l121 lab=P2B}
C {lab_pin.sym} 1120 400 0 0 {name=l122 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1500 400 0 0 {name=MNRAP L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 370 0 0 {name=l123 lab=BAP}
C {lab_pin.sym} 1520 430 0 0 {name=l124 lab=VB}
C {lab_pin.sym} 1480 400 0 0 {name=l125 lab=P1}
C {lab_pin.sym} 1520 400 0 0 {name=l126 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 400 0 0 {name=MPRAP L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 370 0 0 {name=l127 lab=BAP}
C {lab_pin.sym} 1820 430 0 0 {name=l128 lab=VB}
C {lab_pin.sym} 1780 400 0 0 {name=l129 lab=P1B}
C {lab_pin.sym} 1820 400 0 0 {name=l130 lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1000 650 0 0 {name=CRAN model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} -1000 620 0 0 {name=l131 lab=TAN}
C {lab_pin.sym} -1000 680 0 0 {name=l132 lab=BAN}
C {sky130_fd_pr/nfet_01v8.sym} -600 650 0 0 {name=MNOAN L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 620 0 0 {name=l133 lab=TAN}
C {lab_pin.sym} -580 680 0 0 {name=l134 lab=OUTN}
C {lab_pin.sym} -620 650 0 0 {name=l135 lab=P2}
C {lab_pin.sym} -580 650 0 0 {name=l136 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -300 650 0 0 {name=MPOAN L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 620 0 0 {name=l137 lab=TAN}
C {lab_pin.sym} -280 680 0 0 {name=l138 lab=OUTN}
C {lab_pin.sym} -320 650 0 0 {name=l139 lab=P2B}
C {lab_pin.sym} -280 650 0 0 {name=l140 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 100 650 0 0 {name=MNVAN L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 620 0 0 {name=l141 lab=TAN}
C {lab_pin.sym} 120 680 0 0 {name=l142 lab=VCM}
C {lab_pin.sym} 80 650 0 0 {name=l143 lab=P1}
C {lab_pin.sym} 120 650 0 0 {name=l144 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 650 0 0 {name=MPVAN L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 620 0 0 {name=l145 lab=TAN}
C {lab_pin.sym} 420 680 0 0 {name=l146 lab=VCM}
C {lab_pin.sym} 380 650 0 0 {name=l147 lab=P1B}
C {lab_pin.sym} 420 650 0 0 {name=l148 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 800 650 0 0 {name=MNCAN L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 620 0 0 {name=l149 lab=BAN}
C {lab_pin.sym} 820 680 0 0 {name=l150 lab=CMC}
C {lab_pin.sym} 780 650 0 0 {name=l151 lab=P2}
C {lab_pin.sym} 820 650 0 0 {name=l152 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1100 650 0 0 {name=MPCAN L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 620 0 0 {name=l153 lab=BAN}
C {lab_pin.sym} 1120 680 0 0 {name=l154 lab=CMC}
C {lab_pin.sym} 1080 650 0 0 {name=l155 lab=P2B}
C {lab_pin.sym} 1120 650 0 0 {name=l156 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1500 650 0 0 {name=MNRAN L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 620 0 0 {name=l157 lab=BAN}
C {lab_pin.sym} 1520 680 0 0 {name=l158 lab=VB}
C {lab_pin.sym} 1480 650 0 0 {name=l159 lab=P1}
C {lab_pin.sym} 1520 650 0 0 {name=l160 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 650 0 0 {name=MPRAN L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 620 0 0 {name=l161 lab=BAN}
C {lab_pin.sym} 1820 680 0 0 {name=l162 lab=VB}
C {lab_pin.sym} 1780 650 0 0 {name=l163 lab=P1B}
C {lab_pin.sym} 1820 650 0 0 {name=l164 lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1000 900 0 0 {name=CRBP model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} -1000 870 0 0 {name=l165 lab=TBP}
C {lab_pin.sym} -1000 930 0 0 {name=l166 lab=BBP}
C {sky130_fd_pr/nfet_01v8.sym} -600 900 0 0 {name=MNOBP L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 870 0 0 {name=l167 lab=TBP}
C {lab_pin.sym} -580 930 0 0 {name=l168 lab=OUTP}
C {lab_pin.sym} -620 900 0 0 {name=l169 lab=P1}
C {lab_pin.sym} -580 900 0 0 {name=l170 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -300 900 0 0 {name=MPOBP L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 870 0 0 {name=l171 lab=TBP}
C {lab_pin.sym} -280 930 0 0 {name=l172 lab=OUTP}
C {lab_pin.sym} -320 900 0 0 {name=l173 lab=P1B}
C {lab_pin.sym} -280 900 0 0 {name=l174 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 100 900 0 0 {name=MNVBP L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 870 0 0 {name=l175 lab=TBP}
C {lab_pin.sym} 120 930 0 0 {name=l176 lab=VCM}
C {lab_pin.sym} 80 900 0 0 {name=l177 lab=P2}
C {lab_pin.sym} 120 900 0 0 {name=l178 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 900 0 0 {name=MPVBP L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 870 0 0 {name=l179 lab=TBP}
C {lab_pin.sym} 420 930 0 0 {name=l180 lab=VCM}
C {lab_pin.sym} 380 900 0 0 {name=l181 lab=P2B}
C {lab_pin.sym} 420 900 0 0 {name=l182 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 800 900 0 0 {name=MNCBP L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 870 0 0 {name=l183 lab=BBP}
C {lab_pin.sym} 820 930 0 0 {name=l184 lab=CMC}
C {lab_pin.sym} 780 900 0 0 {name=l185 lab=P1}
C {lab_pin.sym} 820 900 0 0 {name=l186 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1100 900 0 0 {name=MPCBP L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 870 0 0 {name=l187 lab=BBP}
C {lab_pin.sym} 1120 930 0 0 {name=l188 lab=CMC}
C {lab_pin.sym} 1080 900 0 0 {name=l189 lab=P1B}
C {lab_pin.sym} 1120 900 0 0 {name=l190 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1500 900 0 0 {name=MNRBP L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 870 0 0 {name=l191 lab=BBP}
C {lab_pin.sym} 1520 930 0 0 {name=l192 lab=VB}
C {lab_pin.sym} 1480 900 0 0 {name=l193 lab=P2}
C {lab_pin.sym} 1520 900 0 0 {name=l194 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 900 0 0 {name=MPRBP L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 870 0 0 {name=l195 lab=BBP}
C {lab_pin.sym} 1820 930 0 0 {name=l196 lab=VB}
C {lab_pin.sym} 1780 900 0 0 {name=l197 lab=P2B}
C {lab_pin.sym} 1820 900 0 0 {name=l198 lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1000 1150 0 0 {name=CRBN model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} -1000 1120 0 0 {name=l199 lab=TBN}
C {lab_pin.sym} -1000 1180 0 0 {name=l200 lab=BBN}
C {sky130_fd_pr/nfet_01v8.sym} -600 1150 0 0 {name=MNOBN L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 1120 0 0 {name=l201 lab=TBN}
C {lab_pin.sym} -580 1180 0 0 {name=l202 lab=OUTN}
C {lab_pin.sym} -620 1150 0 0 {name=l203 lab=P1}
C {lab_pin.sym} -580 1150 0 0 {name=l204 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -300 1150 0 0 {name=MPOBN L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 1120 0 0 {name=l205 lab=TBN}
C {lab_pin.sym} -280 1180 0 0 {name=l206 lab=OUTN}
C {lab_pin.sym} -320 1150 0 0 {name=l207 lab=P1B}
C {lab_pin.sym} -280 1150 0 0 {name=l208 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 100 1150 0 0 {name=MNVBN L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1120 0 0 {name=l209 lab=TBN}
C {lab_pin.sym} 120 1180 0 0 {name=l210 lab=VCM}
C {lab_pin.sym} 80 1150 0 0 {name=l211 lab=P2}
C {lab_pin.sym} 120 1150 0 0 {name=l212 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 1150 0 0 {name=MPVBN L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1120 0 0 {name=l213 lab=TBN}
C {lab_pin.sym} 420 1180 0 0 {name=l214 lab=VCM}
C {lab_pin.sym} 380 1150 0 0 {name=l215 lab=P2B}
C {lab_pin.sym} 420 1150 0 0 {name=l216 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 800 1150 0 0 {name=MNCBN L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1120 0 0 {name=l217 lab=BBN}
C {lab_pin.sym} 820 1180 0 0 {name=l218 lab=CMC}
C {lab_pin.sym} 780 1150 0 0 {name=l219 lab=P1}
C {lab_pin.sym} 820 1150 0 0 {name=l220 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1100 1150 0 0 {name=MPCBN L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 1120 0 0 {name=l221 lab=BBN}
C {lab_pin.sym} 1120 1180 0 0 {name=l222 lab=CMC}
C {lab_pin.sym} 1080 1150 0 0 {name=l223 lab=P1B}
C {lab_pin.sym} 1120 1150 0 0 {name=l224 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1150 0 0 {name=MNRBN L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1120 0 0 {name=l225 lab=BBN}
C {lab_pin.sym} 1520 1180 0 0 {name=l226 lab=VB}
C {lab_pin.sym} 1480 1150 0 0 {name=l227 lab=P2}
C {lab_pin.sym} 1520 1150 0 0 {name=l228 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1150 0 0 {name=MPRBN L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1120 0 0 {name=l229 lab=BBN}
C {lab_pin.sym} 1820 1180 0 0 {name=l230 lab=VB}
C {lab_pin.sym} 1780 1150 0 0 {name=l231 lab=P2B}
C {lab_pin.sym} 1820 1150 0 0 {name=l232 lab=VDDA}
