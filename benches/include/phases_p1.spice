* phases and enables held in P1: path A integrating with straight Ci and the DAC at +1,
* path B sampling
.subckt phases_p1 P1 P1B P2 P2B P1A P2A P1S P1X P2S P2X P1AS P1AX P2AS P2AX
+ DAP DAN DBP DBN RSTA RSTB
vp1 P1 0 {vddd}
vp1b P1B 0 0
vp2 P2 0 0
vp2b P2B 0 {vddd}
vp1a P1A 0 {vddd}
vp2a P2A 0 0
vp1s P1S 0 {vddd}
vp1x P1X 0 0
vp2s P2S 0 0
vp2x P2X 0 0
vp1as P1AS 0 {vddd}
vp1ax P1AX 0 0
vp2as P2AS 0 0
vp2ax P2AX 0 0
vdap DAP 0 {vddd}
vdan DAN 0 0
vdbp DBP 0 0
vdbn DBN 0 0
vrsta RSTA 0 0
vrstb RSTB 0 0
.ends phases_p1
