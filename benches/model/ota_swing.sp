model ota_swing: OTA1 and OTA2 differential output against differential input, DC, the ota_gain network
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/include/supplies.spice
.include $ROOT/benches/include/refs.spice

* keepers as in ota_gain
.param rhold=10meg
.subckt hold N L
r1 L N {rhold}
.ends hold

* the swept source CTL adds side*CTL/2 to the held virtual ground, so the loop drives the
* OTA's differential output to about CTL
.subckt hold_vg VG OUT OUTX VCMI CTL side=1
b1 level 0 v = v(VCMI) + 0.5*(v(OUT) - v(OUTX)) + {0.5*side}*v(CTL)
r1 level VG {rhold}
.ends hold_vg

.subckt hold_cmc CMC OUTP OUTN VCM VB
b1 level 0 v = 0.5*(v(OUTP) + v(OUTN)) - v(VCM) + v(VB)
r1 level CMC {rhold}
.ends hold_cmc

.subckt hold_boot A VDDA TOP1 BOT1 TOP2 BOT2
b1 level 0 v = v(A) + v(VDDA)
r1 level TOP1 {rhold}
r2 level TOP2 {rhold}
r3 A BOT1 {rhold}
r4 A BOT2 {rhold}
.ends hold_boot

.subckt gate_sense G1 G2 OUT
r1 G1 0 1t
r2 G2 0 1t
b1 OUT 0 v = max(v(G1), v(G2))
.ends gate_sense

xsup vdda vddd 0 supplies
xref vrefp vrefn vcm vcmi ibias vdda 0 refs
xbias ibias ib1 ib2 vdda 0 bias

* P1 held: path A integrating with straight Ci and the DAC at +1, path B sampling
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

* res1 from its schematic cells with Tian probes between VG and the OTA inputs
va1 vdda vd1 0
xo1 a1p a1n u1p u1n vcm ib1 p1 p1b p2 p2b c1 c1 vd1 0 ota
xr1a vcm vcm v1p v1n u1p u1n vcmi vcm vrefp vrefn
+ p1a p1s p1x p1as p1ax p2 p2a dap dan rsta vdda 0 res1_path
xr1b vcm vcm v1p v1n u1p u1n vcmi vcm vrefp vrefn
+ p2a p2s p2x p2as p2ax p1 p1a dbp dbn rstb vdda 0 res1_path
vz1p a1p v1p dc 0 ac 0
vz1n a1n v1n dc 0 ac 0
iz1p 0 v1p dc 0 ac 0
iz1n 0 v1n dc 0 ac 0

* res1's extracted wiring, as ota_loop carries it
cw1gp v1p 0 305f
cw1gn v1n 0 305f
cw1op u1p 0 320f
cw1on u1n 0 320f
cwu1p u1p 0 40f
cwu1n u1n 0 40f

* res2 sampling u1, the load of OTA1
va2 vdda vd2 0
xo2 a2p a2n w2p w2n vcm ib2 p1 p1b p2 p2b c2 c2 vd2 0 ota
xb21 vcm g21 p1 vdda 0 vcmboost
xb22 vcm g22 p2 vdda 0 vcmboost
xb2ra vcm g2ra rsta vdda 0 vcmboost
xb2rb vcm g2rb rstb vdda 0 vcmboost
xr2a u1p u1n v2p v2n w2p w2n vcmi vcm vrefp vrefn
+ p1a p1s p1x p1as p1ax p2 p2a dap dan rsta p1 g2ra g21 g22 vdda 0 res2_path
xr2b u1p u1n v2p v2n w2p w2n vcmi vcm vrefp vrefn
+ p2a p2s p2x p2as p2ax p1 p1a dbp dbn rstb p2 g2rb g22 g21 vdda 0 res2_path
vz2p a2p v2p dc 0 ac 0
vz2n a2n v2n dc 0 ac 0
iz2p 0 v2p dc 0 ac 0
iz2n 0 v2n dc 0 ac 0
cw2gp v2p 0 20f
cw2gn v2n 0 20f
cw2op w2p 0 40f
cw2on w2n 0 40f
cw2g1 g21 0 20f
cw2g2 g22 0 20f
cw2ra g2ra 0 10f
cw2rb g2rb 0 10f
cww2p w2p 0 30f
cww2n w2n 0 30f

* one sweep source an OTA
vs1 s1 0 0
vs2 s2 0 0

* comparator with its strobe low, the load of OTA2
vstrobe strobe 0 0
xcmp w2p w2n strobe d db vddd 0 comparator
.nodeset v(d)=0 v(db)=1.6

xh1vp v1p u1n u1p vcmi s1 hold_vg side=1
xh1vn v1n u1p u1n vcmi s1 hold_vg side=-1
xh1c c1 u1p u1n vcm xo1.vb hold_cmc
xh1il xr1b.cipl vcmi hold
xh1ir xr1b.cipr vcm hold
xh1jl xr1b.cinl vcmi hold
xh1jr xr1b.cinr vcm hold
xh1b7 u1p vdda xr1a.xs7.top xr1a.xs7.bot xr1a.xs7_top xr1a.xs7_bot hold_boot
xh1b9 u1n vdda xr1a.xs9.top xr1a.xs9.bot xr1a.xs9_top xr1a.xs9_bot hold_boot
xh1b0 vcm vdda xr1b.xs0.top xr1b.xs0.bot xr1b.xs0_top xr1b.xs0_bot hold_boot
xh1b1 vcm vdda xr1b.xs1.top xr1b.xs1.bot xr1b.xs1_top xr1b.xs1_bot hold_boot
xh1b16 vcm vdda xr1b.xs16.top xr1b.xs16.bot xr1b.xs16_top xr1b.xs16_bot hold_boot
xh1b17 vcm vdda xr1b.xs17.top xr1b.xs17.bot xr1b.xs17_top xr1b.xs17_bot hold_boot

xh2vp v2p w2n w2p vcmi s2 hold_vg side=1
xh2vn v2n w2p w2n vcmi s2 hold_vg side=-1
xh2c c2 w2p w2n vcm xo2.vb hold_cmc
xh2il xr2b.cipl vcmi hold
xh2ir xr2b.cipr vcm hold
xh2jl xr2b.cinl vcmi hold
xh2jr xr2b.cinr vcm hold
xh2b7 w2p vdda xr2a.xs7.top xr2a.xs7.bot xr2a.xs7_top xr2a.xs7_bot hold_boot
xh2b9 w2n vdda xr2a.xs9.top xr2a.xs9.bot xr2a.xs9_top xr2a.xs9_bot hold_boot
xh2g1 vcm vdda xb21.top xb21.bot xb21_top xb21_bot hold_boot
xh2b0 u1p vdda xr2b.xs0.top xr2b.xs0.bot xr2b.xs0_top xr2b.xs0_bot hold_boot
xh2b1 u1n vdda xr2b.xs1.top xr2b.xs1.bot xr2b.xs1_top xr2b.xs1_bot hold_boot

xg1 xr1a.xs7.gate xr1a.xs7_gate g7a gate_sense
xg2 xr1a.xs9.gate xr1a.xs9_gate g9a gate_sense
xg3 xr1b.xs0.gate xr1b.xs0_gate g0b gate_sense
xg4 xr1b.xs1.gate xr1b.xs1_gate g1b gate_sense
xg5 xr2a.xs7.gate xr2a.xs7_gate h7a gate_sense
xg6 xr2a.xs9.gate xr2a.xs9_gate h9a gate_sense
xg9 xr2b.xs0.gate xr2b.xs0_gate h0b gate_sense
xg10 xr2b.xs1.gate xr2b.xs1_gate h1b gate_sense

.control
set num_threads=1

* operating point check at zero sweep, as in ota_gain
op
let vg = vector(4)
let vg[0] = v(v1p)
let vg[1] = v(v1n)
let vg[2] = v(v2p)
let vg[3] = v(v2n)
let ocm = vector(2)
let ocm[0] = 0.5*(v(u1p) + v(u1n))
let ocm[1] = 0.5*(v(w2p) + v(w2n))
let gate = vector(9)
let gate[0] = v(g7a)
let gate[1] = v(g9a)
let gate[2] = v(g0b)
let gate[3] = v(g1b)
let gate[4] = v(h7a)
let gate[5] = v(h9a)
let gate[6] = v(g21)
let gate[7] = v(h0b)
let gate[8] = v(h1b)
let op_vg_err = 1e3*vecmax(abs(vg - v(vcmi)))
let op_ocm_err = 1e3*vecmax(abs(ocm - v(vcm)))
let op_boot_min = vecmin(gate) - v(vdda)
echo "op_vg_err_mv = $&op_vg_err"
echo "op_ocm_err_mv = $&op_ocm_err"
echo "op_boot_min_v = $&op_boot_min"

* each OTA's transfer, the other's sweep at zero. The curve is read at the OTA's own pins,
* so a keeper's error moves a point along the curve, not off it. Every point converges only
* through dynamic gmin stepping (about 600 iterations a point); the gain at zero still
* matches ota_gain's to 0.01 dB.
set wr_singlescale
set wr_vecnames
option numdgt=12
dc vs1 -2 2 0.05
let in1 = v(a1p) - v(a1n)
let out1 = v(u1p) - v(u1n)
let ocm1 = 0.5*(v(u1p) + v(u1n)) - v(vcm)
wrdata ota_swing_1.txt in1 out1 ocm1
dc vs2 -2 2 0.05
let in2 = v(a2p) - v(a2n)
let out2 = v(w2p) - v(w2n)
let ocm2 = 0.5*(v(w2p) + v(w2n)) - v(vcm)
wrdata ota_swing_2.txt in2 out2 ocm2
rusage everything
.endc
.end
