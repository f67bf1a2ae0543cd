supply_ripple: 5 MHz VDDA ripple to the OTA outputs, res1 with res2 as its load, held in P1
.include $ROOT/spice/res1.spice
.include $ROOT/spice/res2.spice
.include $ROOT/benches/include/supplies.spice
.include $ROOT/benches/include/refs.spice
.include $ROOT/benches/include/coil.spice
.include $ROOT/benches/include/keepers.spice
.include $ROOT/benches/include/phases_p1.spice
.include $ROOT/benches/include/res1_held.spice

xsup vbench vddd 0 supplies
vrip vbench vdda dc 0 ac 1
xref vrefp vrefn vcm vcmi ibias vdda 0 refs
xbias ibias ib1 ib2 vdda 0 bias

* coil centre tap from its own VCM source
xcoil inp inn ct coil
vct ctv 0 {vcm}
rct ctv ctr 20
lct ctr ct 2n

xph p1 p1b p2 p2b p1a p2a p1s p1x p2s p2x p1as p1ax p2as p2ax
+ dap dan dbp dbn rsta rstb phases_p1

xres1 inp inn u1p u1n vrefp vrefn vcm vcmi ib1
+ p1 p1b p2 p2b p1a p2a p1s p1x p2s p2x p1as p1ax p2as p2ax
+ dap dan dbp dbn rsta rstb vdda 0 res1
xres2 u1p u1n w2p w2n vrefp vrefn vcm vcmi ib2
+ p1 p1b p2 p2b p1a p2a p1s p1x p2s p2x p1as p1ax p2as p2ax
+ dap dan dbp dbn rsta rstb vdda 0 res2

* comparator with its strobe low, and the top-level wires
vstrobe strobe 0 0
xcmp w2p w2n strobe d db vddd 0 comparator
.nodeset v(d)=0 v(db)=1.6
cwu1p u1p 0 40f
cwu1n u1n 0 40f
cww2p w2p 0 30f
cww2n w2n 0 30f

* res2: virtual grounds, CMFB, idle Ci of path B, bootstraps of the on switches, with
* its Cs2 and Cd2 bottom-plate switches to VCM
xh2vp xres2.vgp w2n w2p vcmi hold_vg
xh2vn xres2.vgn w2p w2n vcmi hold_vg
xh2c xres2.cmc w2p w2n vcm xres2.xota.vb xres2.xota_vb hold_cmc
xh2il xres2.xpb.cipl xres2.xpb_cipl vcmi hold
xh2ir xres2.xpb.cipr xres2.xpb_cipr vcm hold
xh2jl xres2.xpb.cinl xres2.xpb_cinl vcmi hold
xh2jr xres2.xpb.cinr xres2.xpb_cinr vcm hold
xh2b7 w2p vdda xres2.xpa.xs7.top xres2.xpa.xs7.bot xres2.xpa_xs7_top xres2.xpa_xs7_bot hold_boot
xh2b9 w2n vdda xres2.xpa.xs9.top xres2.xpa.xs9.bot xres2.xpa_xs9_top xres2.xpa_xs9_bot hold_boot
xh2g1 vcm vdda xres2.xg1.top xres2.xg1.bot xres2.xg1_top xres2.xg1_bot hold_boot
xh2b0 u1p vdda xres2.xpb.xs0.top xres2.xpb.xs0.bot xres2.xpb_xs0_top xres2.xpb_xs0_bot hold_boot
xh2b1 u1n vdda xres2.xpb.xs1.top xres2.xpb.xs1.bot xres2.xpb_xs1_top xres2.xpb_xs1_bot hold_boot

* gates of res2's on bootstrapped switches, not held, so that the check reads them
xg5 xres2.xpa.xs7.gate xres2.xpa_xs7_gate g5 gate_sense
xg6 xres2.xpa.xs9.gate xres2.xpa_xs9_gate g6 gate_sense
* res2's switches to VCM share the boosted P1 line
xg7 xres2.g1 xres2_g1 g7 gate_sense
xg9 xres2.xpb.xs0.gate xres2.xpb_xs0_gate g9 gate_sense
xg10 xres2.xpb.xs1.gate xres2.xpb_xs1_gate g10 gate_sense

.control
op

* operating-point check: virtual grounds, output common modes, bootstrapped gates
let vg = vector(4)
let vg[0] = v(xres1.vgp)
let vg[1] = v(xres1.vgn)
let vg[2] = v(xres2.vgp)
let vg[3] = v(xres2.vgn)
let vg_err = 1e3*vecmax(abs(vg - v(vcmi)))
let ocm = vector(2)
let ocm[0] = 0.5*(v(u1p) + v(u1n))
let ocm[1] = 0.5*(v(w2p) + v(w2n))
let ocm_err = 1e3*vecmax(abs(ocm - v(vcm)))
let gate = vector(9)
let gate[0] = v(g1)
let gate[1] = v(g2)
let gate[2] = v(g3)
let gate[3] = v(g4)
let gate[4] = v(g5)
let gate[5] = v(g6)
let gate[6] = v(g7)
let gate[7] = v(g9)
let gate[8] = v(g10)
let boot = vecmin(gate) - v(vdda)
let out_dm = v(u1p) - v(u1n)
echo "op_vg_err_mv = $&vg_err"
echo "op_ocm_err_mv = $&ocm_err"
echo "op_boot_min_v = $&boot"
let ocm1 = ocm[0]
echo "out_cm_v = $&ocm1"
echo "out_dm_v = $&out_dm"
let op_ok = (vg_err lt 20) and (ocm_err lt 50) and (boot gt 0.5)
set op_ok = $&op_ok
echo "op_ok = $op_ok"

* rejection and common-mode gains at 5 MHz against the ripple at the VDDA pin, voided
* unless the check passed
ac lin 1 5meg 5meg
let ripple = abs(v(vdda))
let dm1 = abs(v(u1p) - v(u1n))/ripple
let cm1 = abs(0.5*(v(u1p) + v(u1n)))/ripple
let cm2 = abs(0.5*(v(w2p) + v(w2n)))/ripple
let rej = -20*log10(dm1)
let cm1_db = 20*log10(cm1)
let cm2_db = 20*log10(cm2)
let cm_db = max(cm1_db, cm2_db)
if $op_ok
  echo "rejection_db = $&rej"
  echo "cm_gain_db = $&cm_db"
  echo "cm_gain_ota1_db = $&cm1_db"
  echo "cm_gain_ota2_db = $&cm2_db"
end
rusage everything
.endc
.end
