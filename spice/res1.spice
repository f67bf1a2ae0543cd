* res1: first double-delay resonator, OTA1 shared by paths A (P1) and B (P2)
.subckt res1 INP INN OUTP OUTN VREFP VREFN VCM VCMI IBIAS
+ P1 P1B P2 P2B P1A P2A P1S P1X P2S P2X P1AS P1AX P2AS P2AX
+ DAP DAN DBP DBN RSTA RSTB VDDA VSS
xota VGP VGN OUTP OUTN VCM IBIAS P1 P1B P2 P2B CMC CMC VDDA VSS ota

* path A delivers in P1 and samples in P2, path B the other way round
xpa INP INN VGP VGN OUTP OUTN VCMI VCM VREFP VREFN
+ P1A P1S P1X P1AS P1AX P2 P2A DAP DAN RSTA VDDA VSS res1_path
xpb INP INN VGP VGN OUTP OUTN VCMI VCM VREFP VREFN
+ P2A P2S P2X P2AS P2AX P1 P1A DBP DBN RSTB VDDA VSS res1_path
.ends res1
