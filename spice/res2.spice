* res2: second double-delay resonator, samples u1 on Cs2 and takes the DAC on Cd2
.subckt res2 INP INN OUTP OUTN VREFP VREFN VCM VCMI IBIAS
+ P1 P1B P2 P2B P1A P2A P1S P1X P2S P2X P1AS P1AX P2AS P2AX
+ DAP DAN DBP DBN RSTA RSTB VDDA VSS
xota VGP VGN OUTP OUTN VCM IBIAS P1 P1B P2 P2B CMC CMC VDDA VSS ota

xpa INP INN VGP VGN OUTP OUTN VCMI VCM VREFP VREFN
+ P1A P1S P1X P1AS P1AX P2 P2A DAP DAN RSTA P1 VDDA VSS res2_path
xpb INP INN VGP VGN OUTP OUTN VCMI VCM VREFP VREFN
+ P2A P2S P2X P2AS P2AX P1 P1A DBP DBN RSTB P2 VDDA VSS res2_path

* estimated wire loads
cwvgp VGP VSS 20f
cwvgn VGN VSS 20f
cwop OUTP VSS 40f
cwon OUTN VSS 40f
.ends res2
