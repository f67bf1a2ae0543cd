v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -800 -570 0 0 {name=p1 lab=INP}
C {ipin.sym} -800 -540 0 0 {name=p2 lab=INN}
C {iopin.sym} -800 -510 0 0 {name=p3 lab=VGP}
C {iopin.sym} -800 -480 0 0 {name=p4 lab=VGN}
C {iopin.sym} -800 -450 0 0 {name=p5 lab=OUTP}
C {iopin.sym} -800 -420 0 0 {name=p6 lab=OUTN}
C {iopin.sym} -800 -390 0 0 {name=p7 lab=VCMI}
C {iopin.sym} -800 -360 0 0 {name=p8 lab=VCM}
C {iopin.sym} -800 -330 0 0 {name=p9 lab=VREFP}
C {iopin.sym} -800 -300 0 0 {name=p10 lab=VREFN}
C {ipin.sym} -800 -270 0 0 {name=p11 lab=PDA}
C {ipin.sym} -800 -240 0 0 {name=p12 lab=PDS}
C {ipin.sym} -800 -210 0 0 {name=p13 lab=PDX}
C {ipin.sym} -800 -180 0 0 {name=p14 lab=PDAS}
C {ipin.sym} -800 -150 0 0 {name=p15 lab=PDAX}
C {ipin.sym} -800 -120 0 0 {name=p16 lab=PS}
C {ipin.sym} -800 -90 0 0 {name=p17 lab=PSA}
C {ipin.sym} -800 -60 0 0 {name=p18 lab=DP}
C {ipin.sym} -800 -30 0 0 {name=p19 lab=DN}
C {ipin.sym} -800 0 0 0 {name=p20 lab=RST}
C {ipin.sym} -800 30 0 0 {name=p21 lab=PD}
C {ipin.sym} -800 60 0 0 {name=p24 lab=GRST}
C {ipin.sym} -800 90 0 0 {name=p25 lab=GPD}
C {ipin.sym} -800 120 0 0 {name=p26 lab=GPS}
C {iopin.sym} -800 150 0 0 {name=p22 lab=VDDA}
C {iopin.sym} -800 180 0 0 {name=p23 lab=VSS}
C {bootsw.sym} -400 -500 0 0 {name=xs0}
T {bottom-plate sampling, tracks the input} -460 -590 0 0 0.15 0.15 {}
C {lab_pin.sym} -480 -510 0 0 {name=l1 lab=INP}
C {lab_pin.sym} -320 -500 0 0 {name=l2 lab=BOTP}
C {lab_pin.sym} -480 -490 0 0 {name=l3 lab=PS}
C {lab_pin.sym} -400 -560 0 0 {name=l4 lab=VDDA}
C {lab_pin.sym} -400 -440 0 0 {name=l5 lab=VSS}
C {bootsw.sym} -100 -500 0 0 {name=xs1}
C {lab_pin.sym} -180 -510 0 0 {name=l6 lab=INN}
C {lab_pin.sym} -20 -500 0 0 {name=l7 lab=BOTN}
C {lab_pin.sym} -180 -490 0 0 {name=l8 lab=PS}
C {lab_pin.sym} -100 -560 0 0 {name=l9 lab=VDDA}
C {lab_pin.sym} -100 -440 0 0 {name=l10 lab=VSS}
C {nswitch.sym} 200 -500 0 0 {name=xs2}
T {top plate to VCMI, opens first} 140 -590 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 -510 0 0 {name=l11 lab=TOPP}
C {lab_pin.sym} 280 -500 0 0 {name=l12 lab=VCMI}
C {lab_pin.sym} 120 -490 0 0 {name=l13 lab=PSA}
C {lab_pin.sym} 200 -560 0 0 {name=l14 lab=VDDA}
C {lab_pin.sym} 200 -440 0 0 {name=l15 lab=VSS}
C {nswitch.sym} 500 -500 0 0 {name=xs3}
C {lab_pin.sym} 420 -510 0 0 {name=l16 lab=TOPN}
C {lab_pin.sym} 580 -500 0 0 {name=l17 lab=VCMI}
C {lab_pin.sym} 420 -490 0 0 {name=l18 lab=PSA}
C {lab_pin.sym} 500 -560 0 0 {name=l19 lab=VDDA}
C {lab_pin.sym} 500 -440 0 0 {name=l20 lab=VSS}
C {nswitch.sym} -400 -300 0 0 {name=xs4}
T {top plate to the virtual ground} -460 -390 0 0 0.15 0.15 {}
C {lab_pin.sym} -480 -310 0 0 {name=l21 lab=TOPP}
C {lab_pin.sym} -320 -300 0 0 {name=l22 lab=VGN}
C {lab_pin.sym} -480 -290 0 0 {name=l23 lab=PDA}
C {lab_pin.sym} -400 -360 0 0 {name=l24 lab=VDDA}
C {lab_pin.sym} -400 -240 0 0 {name=l25 lab=VSS}
C {nswitch.sym} -100 -300 0 0 {name=xs5}
C {lab_pin.sym} -180 -310 0 0 {name=l26 lab=TOPN}
C {lab_pin.sym} -20 -300 0 0 {name=l27 lab=VGP}
C {lab_pin.sym} -180 -290 0 0 {name=l28 lab=PDA}
C {lab_pin.sym} -100 -360 0 0 {name=l29 lab=VDDA}
C {lab_pin.sym} -100 -240 0 0 {name=l30 lab=VSS}
C {nswitch.sym} 200 -300 0 0 {name=xs6}
T {integrating pair, straight} 140 -390 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 -310 0 0 {name=l31 lab=CIPL}
C {lab_pin.sym} 280 -300 0 0 {name=l32 lab=VGN}
C {lab_pin.sym} 120 -290 0 0 {name=l33 lab=PDAS}
C {lab_pin.sym} 200 -360 0 0 {name=l34 lab=VDDA}
C {lab_pin.sym} 200 -240 0 0 {name=l35 lab=VSS}
C {bootsw.sym} 500 -300 0 0 {name=xs7}
C {lab_pin.sym} 420 -310 0 0 {name=l36 lab=OUTP}
C {lab_pin.sym} 580 -300 0 0 {name=l37 lab=CIPR}
C {lab_pin.sym} 420 -290 0 0 {name=l38 lab=PDS}
C {lab_pin.sym} 500 -360 0 0 {name=l39 lab=VDDA}
C {lab_pin.sym} 500 -240 0 0 {name=l40 lab=VSS}
C {nswitch.sym} -400 -100 0 0 {name=xs8}
C {lab_pin.sym} -480 -110 0 0 {name=l41 lab=CINL}
C {lab_pin.sym} -320 -100 0 0 {name=l42 lab=VGP}
C {lab_pin.sym} -480 -90 0 0 {name=l43 lab=PDAS}
C {lab_pin.sym} -400 -160 0 0 {name=l44 lab=VDDA}
C {lab_pin.sym} -400 -40 0 0 {name=l45 lab=VSS}
C {bootsw.sym} -100 -100 0 0 {name=xs9}
C {lab_pin.sym} -180 -110 0 0 {name=l46 lab=OUTN}
C {lab_pin.sym} -20 -100 0 0 {name=l47 lab=CINR}
C {lab_pin.sym} -180 -90 0 0 {name=l48 lab=PDS}
C {lab_pin.sym} -100 -160 0 0 {name=l49 lab=VDDA}
C {lab_pin.sym} -100 -40 0 0 {name=l50 lab=VSS}
C {nswitch.sym} 200 -100 0 0 {name=xs10}
T {integrating pair, sides exchanged} 140 -190 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 -110 0 0 {name=l51 lab=CIPL}
C {lab_pin.sym} 280 -100 0 0 {name=l52 lab=VGP}
C {lab_pin.sym} 120 -90 0 0 {name=l53 lab=PDAX}
C {lab_pin.sym} 200 -160 0 0 {name=l54 lab=VDDA}
C {lab_pin.sym} 200 -40 0 0 {name=l55 lab=VSS}
C {bootsw.sym} 500 -100 0 0 {name=xs11}
C {lab_pin.sym} 420 -110 0 0 {name=l56 lab=OUTN}
C {lab_pin.sym} 580 -100 0 0 {name=l57 lab=CIPR}
C {lab_pin.sym} 420 -90 0 0 {name=l58 lab=PDX}
C {lab_pin.sym} 500 -160 0 0 {name=l59 lab=VDDA}
C {lab_pin.sym} 500 -40 0 0 {name=l60 lab=VSS}
C {nswitch.sym} -400 100 0 0 {name=xs12}
C {lab_pin.sym} -480 90 0 0 {name=l61 lab=CINL}
C {lab_pin.sym} -320 100 0 0 {name=l62 lab=VGN}
C {lab_pin.sym} -480 110 0 0 {name=l63 lab=PDAX}
C {lab_pin.sym} -400 40 0 0 {name=l64 lab=VDDA}
C {lab_pin.sym} -400 160 0 0 {name=l65 lab=VSS}
C {bootsw.sym} -100 100 0 0 {name=xs13}
C {lab_pin.sym} -180 90 0 0 {name=l66 lab=OUTP}
C {lab_pin.sym} -20 100 0 0 {name=l67 lab=CINR}
C {lab_pin.sym} -180 110 0 0 {name=l68 lab=PDX}
C {lab_pin.sym} -100 40 0 0 {name=l69 lab=VDDA}
C {lab_pin.sym} -100 160 0 0 {name=l70 lab=VSS}
C {nswitch.sym} 200 100 0 0 {name=xs14}
T {clear while idle in reset} 140 10 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 90 0 0 {name=l71 lab=CIPL}
C {lab_pin.sym} 280 100 0 0 {name=l72 lab=VCMI}
C {lab_pin.sym} 120 110 0 0 {name=l73 lab=RST}
C {lab_pin.sym} 200 40 0 0 {name=l74 lab=VDDA}
C {lab_pin.sym} 200 160 0 0 {name=l75 lab=VSS}
C {nswitch.sym} 500 100 0 0 {name=xs15}
C {lab_pin.sym} 420 90 0 0 {name=l76 lab=CINL}
C {lab_pin.sym} 580 100 0 0 {name=l77 lab=VCMI}
C {lab_pin.sym} 420 110 0 0 {name=l78 lab=RST}
C {lab_pin.sym} 500 40 0 0 {name=l79 lab=VDDA}
C {lab_pin.sym} 500 160 0 0 {name=l80 lab=VSS}
T {VCM has no overdrive for a gate at ss_cold. Switches that only meet VCM are bare MS devices (as in bootsw) on the boosted lines GRST, GPD and GPS, each line one vcmboost in res2 shared by the switches of both paths on that phase} -460 210 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -400 300 0 0 {name=MS16 L=0.15 W=8 nf=2 mult=1 ad=1.16 pd=8.58 as=2.32 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -380 270 0 0 {name=lMS16a lab=VCM}
C {lab_pin.sym} -380 330 0 0 {name=lMS16b lab=CIPR}
C {lab_pin.sym} -420 300 0 0 {name=lMS16g lab=GRST}
C {lab_pin.sym} -380 300 0 0 {name=lMS16v lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -100 300 0 0 {name=MS17 L=0.15 W=8 nf=2 mult=1 ad=1.16 pd=8.58 as=2.32 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -80 270 0 0 {name=lMS17a lab=VCM}
C {lab_pin.sym} -80 330 0 0 {name=lMS17b lab=CINR}
C {lab_pin.sym} -120 300 0 0 {name=lMS17g lab=GRST}
C {lab_pin.sym} -80 300 0 0 {name=lMS17v lab=VSS}
T {Cs2 bottom to VCM in delivery} 140 210 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 300 0 0 {name=MS18 L=0.15 W=8 nf=2 mult=1 ad=1.16 pd=8.58 as=2.32 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 270 0 0 {name=lMS18a lab=VCM}
C {lab_pin.sym} 220 330 0 0 {name=lMS18b lab=BOTP}
C {lab_pin.sym} 180 300 0 0 {name=lMS18g lab=GPD}
C {lab_pin.sym} 220 300 0 0 {name=lMS18v lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 300 0 0 {name=MS19 L=0.15 W=8 nf=2 mult=1 ad=1.16 pd=8.58 as=2.32 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 270 0 0 {name=lMS19a lab=VCM}
C {lab_pin.sym} 520 330 0 0 {name=lMS19b lab=BOTN}
C {lab_pin.sym} 480 300 0 0 {name=lMS19g lab=GPD}
C {lab_pin.sym} 520 300 0 0 {name=lMS19v lab=VSS}
T {Cd2 bottom at VCM while sampling} -460 410 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -400 500 0 0 {name=MS20 L=0.15 W=8 nf=2 mult=1 ad=1.16 pd=8.58 as=2.32 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -380 470 0 0 {name=lMS20a lab=VCM}
C {lab_pin.sym} -380 530 0 0 {name=lMS20b lab=DBOTP}
C {lab_pin.sym} -420 500 0 0 {name=lMS20g lab=GPS}
C {lab_pin.sym} -380 500 0 0 {name=lMS20v lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -100 500 0 0 {name=MS21 L=0.15 W=8 nf=2 mult=1 ad=1.16 pd=8.58 as=2.32 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -80 470 0 0 {name=lMS21a lab=VCM}
C {lab_pin.sym} -80 530 0 0 {name=lMS21b lab=DBOTN}
C {lab_pin.sym} -120 500 0 0 {name=lMS21g lab=GPS}
C {lab_pin.sym} -80 500 0 0 {name=lMS21v lab=VSS}
C {nswitch.sym} 200 500 0 0 {name=xs22}
T {Cd2 DAC level, v = +1 lifts w2} 140 410 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 490 0 0 {name=l111 lab=VREFN}
C {lab_pin.sym} 280 500 0 0 {name=l112 lab=DBOTP}
C {lab_pin.sym} 120 510 0 0 {name=l113 lab=DP}
C {lab_pin.sym} 200 440 0 0 {name=l114 lab=VDDA}
C {lab_pin.sym} 200 560 0 0 {name=l115 lab=VSS}
C {pswitch.sym} 500 500 0 0 {name=xs23}
C {lab_pin.sym} 420 490 0 0 {name=l116 lab=VREFP}
C {lab_pin.sym} 580 500 0 0 {name=l117 lab=DBOTN}
C {lab_pin.sym} 420 510 0 0 {name=l118 lab=DP}
C {lab_pin.sym} 500 440 0 0 {name=l119 lab=VDDA}
C {lab_pin.sym} 500 560 0 0 {name=l120 lab=VSS}
C {pswitch.sym} -400 700 0 0 {name=xs24}
T {v = -1} -460 610 0 0 0.15 0.15 {}
C {lab_pin.sym} -480 690 0 0 {name=l121 lab=VREFP}
C {lab_pin.sym} -320 700 0 0 {name=l122 lab=DBOTP}
C {lab_pin.sym} -480 710 0 0 {name=l123 lab=DN}
C {lab_pin.sym} -400 640 0 0 {name=l124 lab=VDDA}
C {lab_pin.sym} -400 760 0 0 {name=l125 lab=VSS}
C {nswitch.sym} -100 700 0 0 {name=xs25}
C {lab_pin.sym} -180 690 0 0 {name=l126 lab=VREFN}
C {lab_pin.sym} -20 700 0 0 {name=l127 lab=DBOTN}
C {lab_pin.sym} -180 710 0 0 {name=l128 lab=DN}
C {lab_pin.sym} -100 640 0 0 {name=l129 lab=VDDA}
C {lab_pin.sym} -100 760 0 0 {name=l130 lab=VSS}
C {mimbank.sym} -400 900 0 0 {name=CSP W=7.6 L=7.6 units=3 spiceprefix=X}
T {Cs2, c1 = 3/5 from the loop model} -390 840 0 0 0.15 0.15 {}
C {lab_pin.sym} -400 870 0 0 {name=l131 lab=TOPP}
C {lab_pin.sym} -400 930 0 0 {name=l132 lab=BOTP}
C {mimbank.sym} -200 900 0 0 {name=CSN W=7.6 L=7.6 units=3 spiceprefix=X}
C {lab_pin.sym} -200 870 0 0 {name=l133 lab=TOPN}
C {lab_pin.sym} -200 930 0 0 {name=l134 lab=BOTN}
C {mimbank.sym} 0 900 0 0 {name=CDP W=7.6 L=7.6 units=2 spiceprefix=X}
T {Cd2, a2 = 2/5, shares the top plate} 10 840 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 870 0 0 {name=l135 lab=TOPP}
C {lab_pin.sym} 0 930 0 0 {name=l136 lab=DBOTP}
C {mimbank.sym} 200 900 0 0 {name=CDN W=7.6 L=7.6 units=2 spiceprefix=X}
C {lab_pin.sym} 200 870 0 0 {name=l137 lab=TOPN}
C {lab_pin.sym} 200 930 0 0 {name=l138 lab=DBOTN}
C {mimbank.sym} 400 900 0 0 {name=CIP W=7.6 L=7.6 units=5 spiceprefix=X}
T {Ci2, a quarter of res1} 410 840 0 0 0.15 0.15 {}
C {lab_pin.sym} 400 870 0 0 {name=l139 lab=CIPL}
C {lab_pin.sym} 400 930 0 0 {name=l140 lab=CIPR}
C {mimbank.sym} 600 900 0 0 {name=CIN W=7.6 L=7.6 units=5 spiceprefix=X}
C {lab_pin.sym} 600 870 0 0 {name=l141 lab=CINL}
C {lab_pin.sym} 600 930 0 0 {name=l142 lab=CINR}
