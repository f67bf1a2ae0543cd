* res2: second double-delay resonator, samples u1 on Cs2 and takes the DAC on Cd2
.subckt res2 INP INN OUTP OUTN VREFP VREFN VCM VCMI IBIAS
+ P1 P1B P2 P2B P1A P2A P1S P1X P2S P2X P1AS P1AX P2AS P2AX
+ DAP DAN DBP DBN RSTA RSTB VDDA VSS
xota VGP VGN OUTP OUTN VCM IBIAS P1 P1B P2 P2B CMC CMC VDDA VSS ota

* one boosted gate line a phase for the switches that only meet VCM: on P1 path A's
* Cs2 bottom plates (delivery) and path B's Cd2 bottom plates (sampling), on P2 the
* reverse; four gates a phase line, two a reset line
xg1 VCM G1 P1 VDDA VSS vcmboost
xg2 VCM G2 P2 VDDA VSS vcmboost
xgra VCM GRA RSTA VDDA VSS vcmboost
xgrb VCM GRB RSTB VDDA VSS vcmboost

xpa INP INN VGP VGN OUTP OUTN VCMI VCM VREFP VREFN
+ P1A P1S P1X P1AS P1AX P2 P2A DAP DAN RSTA P1 GRA G1 G2 VDDA VSS res2_path
xpb INP INN VGP VGN OUTP OUTN VCMI VCM VREFP VREFN
+ P2A P2S P2X P2AS P2AX P1 P1A DBP DBN RSTB P2 GRB G2 G1 VDDA VSS res2_path

* estimated wire loads; a gate line runs to both paths
cwvgp VGP VSS 20f
cwvgn VGN VSS 20f
cwop OUTP VSS 40f
cwon OUTN VSS 40f
cwg1 G1 VSS 20f
cwg2 G2 VSS 20f
cwgra GRA VSS 10f
cwgrb GRB VSS 10f
.ends res2
