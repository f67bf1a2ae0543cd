ota_loop: differential and common-mode loops of OTA1 and OTA2 in their integrating-phase networks
.include $ROOT/benches/include/supplies.spice
.include $ROOT/benches/include/refs.spice

* Keepers hold each floating net at its charged level, a bootstrap's nets under both the
* schematic and the flat extracted name. They are 10 Mohm, not 1 Gohm, because at ff_hot the
* off devices of a bootstrapped switch leak a few nA, and through 1 Gohm its capacitor
* sagged 0.85 V. 10 Mohm is still at least 50 times the impedance of any held net at 5 MHz.
.param rhold=10meg
.subckt hold N L
r1 L N {rhold}
.ends hold

* Ci's differential charge only; the sampling capacitors refresh the common mode to VCMI
.subckt hold_vg VG OUT OUTX VCMI
b1 level 0 v = v(VCMI) + 0.5*(v(OUT) - v(OUTX))
r1 level VG {rhold}
.ends hold_vg

* the CMFB capacitors hold VCM - VB between the output common mode and CMC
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

* reads a bootstrapped gate under either name, the missing one at 0 V
.subckt gate_sense G1 G2 OUT
r1 G1 0 1t
r2 G2 0 1t
b1 OUT 0 v = max(v(G1), v(G2))
.ends gate_sense

xsup vdda vddd 0 supplies
xref vrefp vrefn vcm vcmi ibias vdda 0 refs
xbias ibias ib1 ib2 vdda 0 bias

* P1 held: path A integrating with straight Ci and the DAC at +1, path B sampling.
* RSTB is asserted for the reset case.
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

* res1 as in spice/res1.spice, with the Tian probes between VG and the OTA inputs
* and the CMFB loop broken between CMC and the M6B gates (CMG). Of the OTA's common-mode
* loops only this one carries the CMFB; the one through Ci and the input pair stays closed.
va1 vdda vd1 0
xo1 a1p a1n u1p u1n vcm ib1 p1 p1b p2 p2b c1 g1 vd1 0 ota
xr1a vcm vcm v1p v1n u1p u1n vcmi vcm vrefp vrefn
+ p1a p1s p1x p1as p1ax p2 p2a dap dan rsta vdda 0 res1_path
xr1b vcm vcm v1p v1n u1p u1n vcmi vcm vrefp vrefn
+ p2a p2s p2x p2as p2ax p1 p1a dbp dbn rstb vdda 0 res1_path
vz1p a1p v1p dc 0 ac 0
vz1n a1n v1n dc 0 ac 0
iz1p 0 v1p dc 0 ac 0
iz1n 0 v1n dc 0 ac 0
vc1 g1 c1 dc 0 ac 0
ic1 0 c1 dc 0 ac 0
* res1 wiring as extracted from its layout (tools/net_caps.py): each virtual ground with the
* Cs1 top and Ci plates that join it in delivery, and each output
cw1gp v1p 0 80f
cw1gn v1n 0 80f
cw1op u1p 0 114f
cw1on u1n 0 114f
* top-level u1 wires
cwu1p u1p 0 40f
cwu1n u1n 0 40f

* res2 as in spice/res2.spice, sampling u1: the load of OTA1
va2 vdda vd2 0
xo2 a2p a2n w2p w2n vcm ib2 p1 p1b p2 p2b c2 g2 vd2 0 ota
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
vc2 g2 c2 dc 0 ac 0
ic2 0 c2 dc 0 ac 0
* wire loads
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

* comparator with its strobe low: the load of OTA2
vstrobe strobe 0 0
xcmp w2p w2n strobe d db vddd 0 comparator
.nodeset v(d)=0 v(db)=1.6

* keepers: virtual grounds, CMFB, idle Ci of path B, bootstraps of the on switches
xh1vp v1p u1n u1p vcmi hold_vg
xh1vn v1n u1p u1n vcmi hold_vg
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

xh2vp v2p w2n w2p vcmi hold_vg
xh2vn v2n w2p w2n vcmi hold_vg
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

* gates of the on bootstrapped switches, not held, so that the check reads them
xg1 xr1a.xs7.gate xr1a.xs7_gate g7a gate_sense
xg2 xr1a.xs9.gate xr1a.xs9_gate g9a gate_sense
xg3 xr1b.xs0.gate xr1b.xs0_gate g0b gate_sense
xg4 xr1b.xs1.gate xr1b.xs1_gate g1b gate_sense
xg5 xr2a.xs7.gate xr2a.xs7_gate h7a gate_sense
xg6 xr2a.xs9.gate xr2a.xs9_gate h9a gate_sense
xg9 xr2b.xs0.gate xr2b.xs0_gate h0b gate_sense
xg10 xr2b.xs1.gate xr2b.xs1_gate h1b gate_sense
xg13 xr1b.xs16.gate xr1b.xs16_gate g16b gate_sense
xg14 xr1b.xs17.gate xr1b.xs17_gate g17b gate_sense

.control
save all @m.xo1.xmt.msky130_fd_pr__pfet_01v8[vdsat] @m.xo2.xmt.msky130_fd_pr__pfet_01v8[vdsat]

* operating point in the integrating phase, then with RSTB asserted
let von = vector(1)
let hd = vector(3)
let ocmv = vector(3)
let icmv = vector(3)
let vgerr = vector(2)
let ocmerr = vector(2)
let bootmin = vector(2)
let supply = vector(3)
let case = 0
while case lt 2
  if case eq 1
    alter vrstb dc = $&von
  end
  op
  let von = v(p1)
  let gate = vector(14)
  let gate[0] = v(g7a)
  let gate[1] = v(g9a)
  let gate[2] = v(g0b)
  let gate[3] = v(g1b)
  let gate[4] = v(h7a)
  let gate[5] = v(h9a)
  * res2's switches to VCM share the boosted P1 line g21
  let gate[6] = v(g21)
  let gate[7] = v(g21)
  let gate[8] = v(h0b)
  let gate[9] = v(h1b)
  let gate[10] = v(g21)
  let gate[11] = v(g21)
  let gate[12] = v(g16b)
  let gate[13] = v(g17b)
  if case eq 0
    let gate[12] = gate[0]
    let gate[13] = gate[0]
  end
  let vg = vector(4)
  let vg[0] = v(v1p)
  let vg[1] = v(v1n)
  let vg[2] = v(v2p)
  let vg[3] = v(v2n)
  let ocm = vector(2)
  let ocm[0] = 0.5*(v(u1p) + v(u1n))
  let ocm[1] = 0.5*(v(w2p) + v(w2n))
  let vgerr[case] = 1e3*vecmax(abs(vg - v(vcmi)))
  let ocmerr[case] = 1e3*vecmax(abs(ocm - v(vcm)))
  let bootmin[case] = vecmin(gate) - v(vdda)
  if case eq 0
    let ocmv[0] = ocm[0]
    let ocmv[1] = ocm[1]
    let icmv[0] = 0.5*(v(a1p) + v(a1n))
    let icmv[1] = 0.5*(v(a2p) + v(a2n))
    let hd[0] = v(vd1) - v(xo1.tail) - abs(@m.xo1.xmt.msky130_fd_pr__pfet_01v8[vdsat])
    let hd[1] = v(vd2) - v(xo2.tail) - abs(@m.xo2.xmt.msky130_fd_pr__pfet_01v8[vdsat])
    let supply[0] = i(va1)
    let supply[1] = i(va2)
    let supply[2] = v(vdda)
  else
    let ocmv[2] = ocm[0]
    let icmv[2] = 0.5*(v(a1p) + v(a1n))
    let hd[2] = v(vd1) - v(xo1.tail) - abs(@m.xo1.xmt.msky130_fd_pr__pfet_01v8[vdsat])
  end
  let case = case + 1
end
alter vrstb dc = 0

* worst of OTA1, OTA2 and OTA1 in reset
let oerr = abs(ocmv - 0.9)
let ierr = abs(icmv - 0.35)
let out_cm = ocmv[0]
let in_cm = icmv[0]
if oerr[1] gt abs(out_cm - 0.9)
  let out_cm = ocmv[1]
end
if oerr[2] gt abs(out_cm - 0.9)
  let out_cm = ocmv[2]
end
if ierr[1] gt abs(in_cm - 0.35)
  let in_cm = icmv[1]
end
if ierr[2] gt abs(in_cm - 0.35)
  let in_cm = icmv[2]
end
let tail_headroom = vecmin(hd)
let op_vg_err = vecmax(vgerr)
let op_ocm_err = vecmax(ocmerr)
let op_boot_min = vecmin(bootmin)
echo "out_cm_v = $&out_cm"
echo "in_cm_v = $&in_cm"
echo "tail_headroom_v = $&tail_headroom"
let ota1_ua = 1e6*supply[0]
let ota2_ua = 1e6*supply[1]
let ota1_mw = 1e3*supply[0]*supply[2]
echo "ota1_supply_ua = $&ota1_ua"
echo "ota2_supply_ua = $&ota2_ua"
echo "ota1_power_mw = $&ota1_mw"
echo "op_vg_err_mv = $&op_vg_err"
echo "op_ocm_err_mv = $&op_ocm_err"
echo "op_boot_min_v = $&op_boot_min"
let op_ok = (op_vg_err lt 20) and (op_ocm_err lt 50) and (op_boot_min gt 0.5)
set op_ok = $&op_ok
echo "op_ok = $op_ok"

* Tian injections, one loop at a time: voltage, then current
alter @vz1p[acmag] = 0.5
alter @vz1n[acmag] = 0.5
alter @vz1n[acphase] = 180
ac dec 20 1k 10g
set dm1v = $curplot
alter @vz1p[acmag] = 0
alter @vz1n[acmag] = 0
alter @iz1p[acmag] = 0.5
alter @iz1n[acmag] = 0.5
alter @iz1n[acphase] = 180
ac dec 20 1k 10g
set dm1i = $curplot
alter @iz1p[acmag] = 0
alter @iz1n[acmag] = 0
alter @vz2p[acmag] = 0.5
alter @vz2n[acmag] = 0.5
alter @vz2n[acphase] = 180
ac dec 20 1k 10g
set dm2v = $curplot
alter @vz2p[acmag] = 0
alter @vz2n[acmag] = 0
alter @iz2p[acmag] = 0.5
alter @iz2n[acmag] = 0.5
alter @iz2n[acphase] = 180
ac dec 20 1k 10g
set dm2i = $curplot
alter @iz2p[acmag] = 0
alter @iz2n[acmag] = 0

alter @vc1[acmag] = 1
ac dec 20 1k 10g
set cm1v = $curplot
alter @vc1[acmag] = 0
alter @ic1[acmag] = 1
ac dec 20 1k 10g
set cm1i = $curplot
alter @ic1[acmag] = 0
alter @vc2[acmag] = 1
ac dec 20 1k 10g
set cm2v = $curplot
alter @vc2[acmag] = 0
alter @ic2[acmag] = 1
ac dec 20 1k 10g
set cm2i = $curplot
alter @ic2[acmag] = 0

alter vrstb dc = $&von
alter @vz1p[acmag] = 0.5
alter @vz1n[acmag] = 0.5
ac dec 20 1k 10g
set rst1v = $curplot
alter @vz1p[acmag] = 0
alter @vz1n[acmag] = 0
alter @iz1p[acmag] = 0.5
alter @iz1n[acmag] = 0.5
ac dec 20 1k 10g
set rst1i = $curplot

* loop gains, T = (Tv Ti - 1)/(Tv + Ti + 2)
let tv1 = -({$dm1v}.v(v1p) - {$dm1v}.v(v1n))/({$dm1v}.v(a1p) - {$dm1v}.v(a1n))
let if1 = -({$dm1i}.i(vz1p) - {$dm1i}.i(vz1n))
let ti1 = (1 - if1)/if1
let t1 = (tv1*ti1 - 1)/(tv1 + ti1 + 2)
let tv2 = -({$dm2v}.v(v2p) - {$dm2v}.v(v2n))/({$dm2v}.v(a2p) - {$dm2v}.v(a2n))
let if2 = -({$dm2i}.i(vz2p) - {$dm2i}.i(vz2n))
let ti2 = (1 - if2)/if2
let t2 = (tv2*ti2 - 1)/(tv2 + ti2 + 2)
let tvc1 = -{$cm1v}.v(c1)/{$cm1v}.v(g1)
let ifc1 = -{$cm1i}.i(vc1)
let tic1 = (1 - ifc1)/ifc1
let tc1 = (tvc1*tic1 - 1)/(tvc1 + tic1 + 2)
let tvc2 = -{$cm2v}.v(c2)/{$cm2v}.v(g2)
let ifc2 = -{$cm2i}.i(vc2)
let tic2 = (1 - ifc2)/ifc2
let tc2 = (tvc2*tic2 - 1)/(tvc2 + tic2 + 2)
let tv3 = -({$rst1v}.v(v1p) - {$rst1v}.v(v1n))/({$rst1v}.v(a1p) - {$rst1v}.v(a1n))
let if3 = -({$rst1i}.i(vz1p) - {$rst1i}.i(vz1n))
let ti3 = (1 - if3)/if3
let t3 = (tv3*ti3 - 1)/(tv3 + ti3 + 2)

* open-loop gains at the OTA ports, and the feedback factor T/A
let a1 = ({$dm1v}.v(u1p) - {$dm1v}.v(u1n))/({$dm1v}.v(a1p) - {$dm1v}.v(a1n))
let a2 = ({$dm2v}.v(w2p) - {$dm2v}.v(w2n))/({$dm2v}.v(a2p) - {$dm2v}.v(a2n))
let mb1 = abs(t1/a1)
let mb2 = abs(t2/a2)

let mt1 = abs(t1)
let mt2 = abs(t2)
let mt3 = abs(t3)
let mc1 = abs(tc1)
let mc2 = abs(tc2)
let ma1 = abs(a1)
let ma2 = abs(a2)
let pt1 = 180/pi*cph(t1)
let pt2 = 180/pi*cph(t2)
let pt3 = 180/pi*cph(t3)
let pc1 = 180/pi*cph(tc1)
let pc2 = 180/pi*cph(tc2)

* Each loop's phase counts from its lowest frequency, taken into -180..180 deg, where the
* loop must show negative feedback with gain. The margin is 180 deg less the largest phase
* excursion, lagging or leading, wherever the loop still has a gain of one or more, and a loop
* whose phase passes 180 deg either way with a gain above 0.5 gets no margin printed.
* 180 plus the phase at the first crossover is not enough: with the cross-coupled pull-up
* mirrors and 800 kohm CM sense resistors the CM loop's phase rose through +180 deg near
* 25 MHz with a gain of 0.9 to 1.1 (the first stage's common mode, no longer held by its
* loads there, fed the output back positively through the Miller capacitors). That formula
* read 250 to 273 deg while the output common mode rang at 23 MHz at tt and grew at ss_cold.
let loops_ok = 1
foreach n t1 t2 t3 c1 c2
  let ph = p$n
  let mag = m$n
  let ph = ph - 360*floor(ph[0]/360 + 0.5)
  let past = vecmax(mag*(abs(ph) ge 180))
  let loops_ok = loops_ok and (abs(ph[0]) lt 90) and (mag[0] gt 1) and (past lt 0.5)
  let room$n = vecmin(180 - abs(ph) + 1e6*(mag lt 1))
  let p$n = ph
end
meas ac fc1 when mt1=1 fall=1
meas ac fc2 when mt2=1 fall=1
meas ac fc3 when mt3=1 fall=1
meas ac fcc1 when mc1=1 fall=1
meas ac fcc2 when mc2=1 fall=1
meas ac fu1 when ma1=1 fall=1
meas ac fu2 when ma2=1 fall=1
meas ac ph1 find pt1 at=fc1
meas ac ph2 find pt2 at=fc2
meas ac ph3 find pt3 at=fc3
meas ac phc1 find pc1 at=fcc1
meas ac phc2 find pc2 at=fcc2
meas ac a01 find ma1 at=1k
meas ac a02 find ma2 at=1k
meas ac beta1 find mb1 at=5meg
meas ac beta2 find mb2 at=5meg
let pm1 = min(180 - abs(ph1), roomt1)
let pm2 = min(180 - abs(ph2), roomt2)
let pm3 = min(180 - abs(ph3), roomt3)
let pmc1 = min(180 - abs(phc1), roomc1)
let pmc2 = min(180 - abs(phc2), roomc2)
let pm_dm = min(pm1, pm2)
let pm_cm = min(pmc1, pmc2)
let ugf = 1e-6*min(fu1, fu2)
let ugf1 = 1e-6*fu1
let ugf2 = 1e-6*fu2
let gain1 = 20*log10(a01)
let gain2 = 20*log10(a02)
let gain = min(gain1, gain2)
let fcm1 = 1e-6*fcc1
let fcm2 = 1e-6*fcc2
set loops_ok = $&loops_ok
echo "loops_ok = $loops_ok"
if $op_ok and $loops_ok
  echo "pm_dm_deg = $&pm_dm"
  echo "pm_cm_deg = $&pm_cm"
  echo "pm_rst_deg = $&pm3"
  echo "pm_dm_ota1_deg = $&pm1"
  echo "pm_dm_ota2_deg = $&pm2"
  echo "pm_cm_ota1_deg = $&pmc1"
  echo "pm_cm_ota2_deg = $&pmc2"
  echo "cm_crossover_ota1_mhz = $&fcm1"
  echo "cm_crossover_ota2_mhz = $&fcm2"
  echo "ugf_mhz = $&ugf"
  echo "ugf_ota1_mhz = $&ugf1"
  echo "ugf_ota2_mhz = $&ugf2"
  echo "dc_gain_db = $&gain"
  echo "dc_gain_ota1_db = $&gain1"
  echo "dc_gain_ota2_db = $&gain2"
  echo "beta_ota1 = $&beta1"
  echo "beta_ota2 = $&beta2"
end
rusage everything
.endc
.end
