* keepers for an .ac run of a switched-capacitor cell held in one phase
* Keepers hold each floating net at its charged level, under both forms of its name
* (schematic and flat extracted). They are 10 Mohm, not 1 Gohm, because at ff_hot the
* off devices of a bootstrapped switch leak a few nA, and through 1 Gohm its capacitor
* sagged 0.85 V. 10 Mohm is still at least 50 times the impedance of any held net at 5 MHz.
.param rhold=10meg
.subckt hold N1 N2 L
r1 L N1 {rhold}
r2 L N2 {rhold}
.ends hold

* Ci's differential charge only; the sampling capacitors refresh the common mode to VCMI
.subckt hold_vg VG OUT OUTX VCMI
b1 level 0 v = v(VCMI) + 0.5*(v(OUT) - v(OUTX))
r1 level VG {rhold}
.ends hold_vg

* The CMFB capacitors hold VCM - VB between the output common mode and CMC. VB1 and VB2
* are VB under its two names, joined so that the level reads whichever one exists.
.subckt hold_cmc CMC OUTP OUTN VCM VB1 VB2
b1 level 0 v = 0.5*(v(OUTP) + v(OUTN)) - v(VCM) + v(VB1)
r1 level CMC {rhold}
r2 VB1 VB2 1g
.ends hold_cmc

.subckt hold_boot A VDDA TOP1 BOT1 TOP2 BOT2
b1 level 0 v = v(A) + v(VDDA)
r1 level TOP1 {rhold}
r2 level TOP2 {rhold}
r3 A BOT1 {rhold}
r4 A BOT2 {rhold}
.ends hold_boot

* reads a bootstrapped gate under either name, the missing one at 0 V
.subckt gate_sense G1 G2 OUT
r1 G1 0 1t
r2 G2 0 1t
b1 OUT 0 v = max(v(G1), v(G2))
.ends gate_sense
