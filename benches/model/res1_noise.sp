model res1_noise: ESTIMATE of res1's noise per phase from .noise with res1 held in P1 (ngspice has no periodic noise analysis)
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* Keepers as in benches/include/keepers.spice, made noiseless (noisy=0) because their
* 10 Mohm would otherwise dominate the low-frequency output noise
.param rhold=10meg
.subckt hold N1 N2 L
r1 L N1 {rhold} noisy=0
r2 L N2 {rhold} noisy=0
.ends hold

.subckt hold_vg VG OUT OUTX VCMI
b1 level 0 v = v(VCMI) + 0.5*(v(OUT) - v(OUTX))
r1 level VG {rhold} noisy=0
.ends hold_vg

.subckt hold_cmc CMC OUTP OUTN VCM VB1 VB2
b1 level 0 v = 0.5*(v(OUTP) + v(OUTN)) - v(VCM) + v(VB1)
r1 level CMC {rhold} noisy=0
r2 VB1 VB2 1g noisy=0
.ends hold_cmc

.subckt hold_boot A VDDA TOP1 BOT1 TOP2 BOT2
b1 level 0 v = v(A) + v(VDDA)
r1 level TOP1 {rhold} noisy=0
r2 level TOP2 {rhold} noisy=0
r3 A BOT1 {rhold} noisy=0
r4 A BOT2 {rhold} noisy=0
.ends hold_boot

.subckt gate_sense G1 G2 OUT
r1 G1 0 1t noisy=0
r2 G2 0 1t noisy=0
b1 OUT 0 v = max(v(G1), v(G2))
.ends gate_sense

* ideal supplies, references and input, so that only the macro's own devices make noise
vdda vdda 0 {vdd}
vvcm vcm 0 0.9
vvcmi vcmi 0 0.35
vvrefp vrefp 0 1.3
vvrefn vrefn 0 0.5
iib vdda ibias 20u
xbias ibias ib1 ib2 vdda 0 bias
* IB2 has no OTA2 to feed here
rib2 ib2 vdda 10k noisy=0
vinp inp 0 dc 0.9 ac 0.5
vinn inn 0 dc 0.9 ac -0.5

* P1 held: path A delivers with straight Ci and the DAC at +1, path B samples
vp1 p1 0 {vddd}
vp1b p1b 0 0
vp2 p2 0 0
vp2b p2b 0 {vddd}
vp1a p1a 0 {vddd}
vp2a p2a 0 0
vp1s p1s 0 {vddd}
vp1x p1x 0 0
vp2s p2s 0 0
vp2x p2x 0 0
vp1as p1as 0 {vddd}
vp1ax p1ax 0 0
vp2as p2as 0 0
vp2ax p2ax 0 0
vdap dap 0 {vddd}
vdan dan 0 0
vdbp dbp 0 0
vdbn dbn 0 0
vrsta rsta 0 0
vrstb rstb 0 0

xres1 inp inn u1p u1n vrefp vrefn vcm vcmi ib1
+ p1 p1b p2 p2b p1a p2a p1s p1x p2s p2x p1as p1ax p2as p2ax
+ dap dan dbp dbn rsta rstb vdda 0 res1

* keepers as in benches/include/res1_held.spice
xh1vp xres1.vgp u1n u1p vcmi hold_vg
xh1vn xres1.vgn u1p u1n vcmi hold_vg
xh1c xres1.cmc u1p u1n vcm xres1.xota.vb xres1.xota_vb hold_cmc
xh1il xres1.xpb.cipl xres1.xpb_cipl vcmi hold
xh1ir xres1.xpb.cipr xres1.xpb_cipr vcm hold
xh1jl xres1.xpb.cinl xres1.xpb_cinl vcmi hold
xh1jr xres1.xpb.cinr xres1.xpb_cinr vcm hold
xh1b7 u1p vdda xres1.xpa.xs7.top xres1.xpa.xs7.bot xres1.xpa_xs7_top xres1.xpa_xs7_bot hold_boot
xh1b9 u1n vdda xres1.xpa.xs9.top xres1.xpa.xs9.bot xres1.xpa_xs9_top xres1.xpa_xs9_bot hold_boot
xh1b0 inp vdda xres1.xpb.xs0.top xres1.xpb.xs0.bot xres1.xpb_xs0_top xres1.xpb_xs0_bot hold_boot
xh1b1 inn vdda xres1.xpb.xs1.top xres1.xpb.xs1.bot xres1.xpb_xs1_top xres1.xpb_xs1_bot hold_boot
xg1 xres1.xpa.xs7.gate xres1.xpa_xs7_gate g1 gate_sense
xg2 xres1.xpa.xs9.gate xres1.xpa_xs9_gate g2 gate_sense
xg3 xres1.xpb.xs0.gate xres1.xpb_xs0_gate g3 gate_sense
xg4 xres1.xpb.xs1.gate xres1.xpb_xs1_gate g4 gate_sense

* res2's input in P1 as res1_ripple builds it: path B's Cs2 on u1, top plate to VCMI
bgp l2gp 0 v = v(u1p) + {vdd}
bgn l2gn 0 v = v(u1n) + {vdd}
xl0p u1p l2gp l2bp 0 sky130_fd_pr__nfet_01v8_lvt l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xl0n u1n l2gn l2bn 0 sky130_fd_pr__nfet_01v8_lvt l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xl1p u1p l2gp l2cp 0 sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl1n u1n l2gn l2cn 0 sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcsp l2tp l2bp sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6 mult=3 m=3
xcsn l2tn l2bn sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6 mult=3 m=3
xl2p l2tp p1a vcmi 0 sky130_fd_pr__nfet_01v8 l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl2n l2tn p1a vcmi 0 sky130_fd_pr__nfet_01v8 l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwu1p u1p 0 40f
cwu1n u1n 0 40f

* charge on path B's Cs1 (P side minus N side), as a voltage across the plates
bsample sample 0 v = (v($TOPP) - v($BOTP)) - (v($TOPN) - v($BOTN))

* Charge on path A's Ci (straight: CIPR on OUTP, CIPL on VGN), frozen when the advanced phase
* opens its virtual-ground side. It is read across the plates themselves: read from OUTP to
* VGN it also took the noise voltage across the switches in series with Ci, flat to 10 GHz,
* of which Ci only sees what its RC corner passes (the earlier OTA read 229 uV that way at tt
* on the schematic, 109 uV across the plates).
bstate state 0 v = (v($CIPR) - v($CIPL)) - (v($CINR) - v($CINL))

.control
set num_threads=1
op
let vg_err = 1e3*max(abs(v(xres1.vgp) - v(vcmi)), abs(v(xres1.vgn) - v(vcmi)))
let ocm_err = 1e3*abs(0.5*(v(u1p) + v(u1n)) - v(vcm))
let boot = min(min(v(g1), v(g2)), min(v(g3), v(g4))) - v(vdda)
let op_ok = (vg_err lt 20) and (ocm_err lt 50) and (boot gt 0.5)
echo "op_vg_err_mv = $&vg_err"
echo "op_ocm_err_mv = $&ocm_err"
echo "op_boot_min_v = $&boot"
echo "op_ok = $&op_ok"

* integrated noise and each device's share at u1, then across the sampling capacitor and Ci
noise v(u1p,u1n) vinp dec 20 1k 10g 1
print all > res1_noise_u1.txt
noise v(sample) vinp dec 20 1k 10g 1
print all > res1_noise_sample.txt
noise v(state) vinp dec 20 1k 10g 1
print onoise_total > res1_noise_state.txt
rusage time
.endc
.end
