v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 -60 540 60 540 {}
L 4 -60 -20 -60 540 {}
L 4 60 -20 60 540 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=INP dir=in}
L 4 -80 0 -60 0 {}
T {INP} -55 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=INN dir=in}
L 4 -80 20 -60 20 {}
T {INN} -55 14 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=VGP dir=inout}
L 4 -80 40 -60 40 {}
T {VGP} -55 34 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=VGN dir=inout}
L 4 -80 60 -60 60 {}
T {VGN} -55 54 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=OUTP dir=inout}
L 4 -80 80 -60 80 {}
T {OUTP} -55 74 0 0 0.15 0.15 {}
B 5 -82.5 97.5 -77.5 102.5 {name=OUTN dir=inout}
L 4 -80 100 -60 100 {}
T {OUTN} -55 94 0 0 0.15 0.15 {}
B 5 -82.5 117.5 -77.5 122.5 {name=VCMI dir=inout}
L 4 -80 120 -60 120 {}
T {VCMI} -55 114 0 0 0.15 0.15 {}
B 5 -82.5 137.5 -77.5 142.5 {name=VCM dir=inout}
L 4 -80 140 -60 140 {}
T {VCM} -55 134 0 0 0.15 0.15 {}
B 5 -82.5 157.5 -77.5 162.5 {name=VREFP dir=inout}
L 4 -80 160 -60 160 {}
T {VREFP} -55 154 0 0 0.15 0.15 {}
B 5 -82.5 177.5 -77.5 182.5 {name=VREFN dir=inout}
L 4 -80 180 -60 180 {}
T {VREFN} -55 174 0 0 0.15 0.15 {}
B 5 -82.5 197.5 -77.5 202.5 {name=PDA dir=in}
L 4 -80 200 -60 200 {}
T {PDA} -55 194 0 0 0.15 0.15 {}
B 5 -82.5 217.5 -77.5 222.5 {name=PDS dir=in}
L 4 -80 220 -60 220 {}
T {PDS} -55 214 0 0 0.15 0.15 {}
B 5 -82.5 237.5 -77.5 242.5 {name=PDX dir=in}
L 4 -80 240 -60 240 {}
T {PDX} -55 234 0 0 0.15 0.15 {}
B 5 -82.5 257.5 -77.5 262.5 {name=PDAS dir=in}
L 4 -80 260 -60 260 {}
T {PDAS} -55 254 0 0 0.15 0.15 {}
B 5 -82.5 277.5 -77.5 282.5 {name=PDAX dir=in}
L 4 -80 280 -60 280 {}
T {PDAX} -55 274 0 0 0.15 0.15 {}
B 5 -82.5 297.5 -77.5 302.5 {name=PS dir=in}
L 4 -80 300 -60 300 {}
T {PS} -55 294 0 0 0.15 0.15 {}
B 5 -82.5 317.5 -77.5 322.5 {name=PSA dir=in}
L 4 -80 320 -60 320 {}
T {PSA} -55 314 0 0 0.15 0.15 {}
B 5 -82.5 337.5 -77.5 342.5 {name=DP dir=in}
L 4 -80 340 -60 340 {}
T {DP} -55 334 0 0 0.15 0.15 {}
B 5 -82.5 357.5 -77.5 362.5 {name=DN dir=in}
L 4 -80 360 -60 360 {}
T {DN} -55 354 0 0 0.15 0.15 {}
B 5 -82.5 377.5 -77.5 382.5 {name=RST dir=in}
L 4 -80 380 -60 380 {}
T {RST} -55 374 0 0 0.15 0.15 {}
B 5 -82.5 397.5 -77.5 402.5 {name=PD dir=in}
L 4 -80 400 -60 400 {}
T {PD} -55 394 0 0 0.15 0.15 {}
B 5 -82.5 417.5 -77.5 422.5 {name=GRST dir=in}
L 4 -80 420 -60 420 {}
T {GRST} -55 414 0 0 0.15 0.15 {}
B 5 -82.5 437.5 -77.5 442.5 {name=GPD dir=in}
L 4 -80 440 -60 440 {}
T {GPD} -55 434 0 0 0.15 0.15 {}
B 5 -82.5 457.5 -77.5 462.5 {name=GPS dir=in}
L 4 -80 460 -60 460 {}
T {GPS} -55 454 0 0 0.15 0.15 {}
B 5 -82.5 477.5 -77.5 482.5 {name=VDDA dir=inout}
L 4 -80 480 -60 480 {}
T {VDDA} -55 474 0 0 0.15 0.15 {}
B 5 -82.5 497.5 -77.5 502.5 {name=VSS dir=inout}
L 4 -80 500 -60 500 {}
T {VSS} -55 494 0 0 0.15 0.15 {}
T {@symname} -55 -40 0 0 0.2 0.2 {}
T {@name} -55 544 0 0 0.2 0.2 {}
