ota_loop: differential and CMFB loop gains of OTA1 and OTA2 in their integrating-phase networks
.include $ROOT/benches/include/supplies.spice
.include $ROOT/benches/include/refs.spice
.include $ROOT/benches/include/ota_network.spice

xsup VDDA VDDD 0 supplies
xref VREFP VREFN VCM VCMI IBIAS VDDA 0 refs
xbias IBIAS IB1 IB2 VDDA 0 bias

* phases frozen in P1, switch gates at their on levels
vp1 P1 0 {vddd}
vp1b P1B 0 0
vp2 P2 0 0
vp2b P2B 0 {vddd}
vboot VBOOT 0 {vcm+vdd}

* OTA1 in res1
va1 VDDA VD1 0
x1 IN1P IN1N OUT1P OUT1N VCM IB1 P1 P1B P2 P2B VD1 0 ota
xn1 VG1P VG1N OUT1P OUT1N VREFN VCMI VCM VDDA VBOOT VDDA 0 res1_frozen

* OTA2 in res2
va2 VDDA VD2 0
x2 IN2P IN2N OUT2P OUT2N VCM IB2 P1 P1B P2 P2B VD2 0 ota
xn2 VG2P VG2N OUT2P OUT2N VREFN VCMI VCM VDDA VBOOT VDDA 0 res2_frozen

* OTA1 in the RST state, biased from its own reference and mirror
xref3 nc1 nc2 nc3 nc4 IBIAS3 VDDA 0 refs
xbias3 IBIAS3 IB3 nc5 VDDA 0 bias
x3 IN3P IN3N OUT3P OUT3N VCM IB3 P1 P1B P2 P2B VDDA 0 ota
xn3 VG3P VG3N OUT3P OUT3N VREFN VCMI VCM VDDA VBOOT VDDA 0 res1_frozen_rst

* charge held on Ci and on the CMFB capacitors, as DC levels through 1 Gohm
* (VG sits VCM - VCMI below the opposite output, CMC sits VCM - VB below the output CM)
bq1p q1p 0 v = v(OUT1N) - v(VCM) + v(VCMI)
bq1n q1n 0 v = v(OUT1P) - v(VCM) + v(VCMI)
rq1p q1p VG1P 1g
rq1n q1n VG1N 1g
bq1c q1c 0 v = 0.5*(v(OUT1P)+v(OUT1N)) - v(VCM) + v(x1.VB)
rq1c q1c x1.CMC 1g
bq2p q2p 0 v = v(OUT2N) - v(VCM) + v(VCMI)
bq2n q2n 0 v = v(OUT2P) - v(VCM) + v(VCMI)
rq2p q2p VG2P 1g
rq2n q2n VG2N 1g
bq2c q2c 0 v = 0.5*(v(OUT2P)+v(OUT2N)) - v(VCM) + v(x2.VB)
rq2c q2c x2.CMC 1g
bq3p q3p 0 v = v(OUT3N) - v(VCM) + v(VCMI)
bq3n q3n 0 v = v(OUT3P) - v(VCM) + v(VCMI)
rq3p q3p VG3P 1g
rq3n q3n VG3N 1g
bq3c q3c 0 v = 0.5*(v(OUT3P)+v(OUT3N)) - v(VCM) + v(x3.VB)
rq3c q3c x3.CMC 1g

* Tian probes between each network's virtual ground and the OTA inputs
vz1p IN1P VG1P dc 0 ac 0
vz1n IN1N VG1N dc 0 ac 0
iz1p 0 VG1P dc 0 ac 0
iz1n 0 VG1N dc 0 ac 0
vz2p IN2P VG2P dc 0 ac 0
vz2n IN2N VG2N dc 0 ac 0
iz2p 0 VG2P dc 0 ac 0
iz2n 0 VG2N dc 0 ac 0
vz3p IN3P VG3P dc 0 ac 0
vz3n IN3N VG3N dc 0 ac 0
iz3p 0 VG3P dc 0 ac 0
iz3n 0 VG3N dc 0 ac 0

* CMFB loop break: drive CMC (forward), or drive both outputs (return)
vcf cf 0 dc 0 ac 1
cc1 cf x1.CMC 1e-18
cc2 cf x2.CMC 1e-18
co1p cf OUT1P 1e-18
co1n cf OUT1N 1e-18
co2p cf OUT2P 1e-18
co2n cf OUT2N 1e-18

.control
save VDDA VD1 VD2 IN1P IN1N IN2P IN2N IN3P IN3N VG1P VG1N VG2P VG2N VG3P VG3N
save OUT1P OUT1N OUT2P OUT2N OUT3P OUT3N x1.CMC x2.CMC x1.TAIL x2.TAIL x3.TAIL
save va1#branch va2#branch vz1p#branch vz1n#branch vz2p#branch vz2n#branch vz3p#branch vz3n#branch
save @m.x1.xmt.msky130_fd_pr__pfet_01v8[vdsat] @m.x2.xmt.msky130_fd_pr__pfet_01v8[vdsat] @m.x3.xmt.msky130_fd_pr__pfet_01v8[vdsat]
op

* operating point
let ocm1 = 0.5*(v(OUT1P)+v(OUT1N))
let ocm2 = 0.5*(v(OUT2P)+v(OUT2N))
let ocm3 = 0.5*(v(OUT3P)+v(OUT3N))
let icm1 = 0.5*(v(IN1P)+v(IN1N))
let icm2 = 0.5*(v(IN2P)+v(IN2N))
let icm3 = 0.5*(v(IN3P)+v(IN3N))
let ocmv = vector(3)
let ocmv[0] = ocm1
let ocmv[1] = ocm2
let ocmv[2] = ocm3
let icmv = vector(3)
let icmv[0] = icm1
let icmv[1] = icm2
let icmv[2] = icm3
let oerr = abs(ocmv - 0.9)
let ierr = abs(icmv - 0.35)
let out_cm = ocmv[0]
let in_cm = icmv[0]
if oerr[1] > abs(out_cm - 0.9)
  let out_cm = ocmv[1]
end
if oerr[2] > abs(out_cm - 0.9)
  let out_cm = ocmv[2]
end
if ierr[1] > abs(in_cm - 0.35)
  let in_cm = icmv[1]
end
if ierr[2] > abs(in_cm - 0.35)
  let in_cm = icmv[2]
end
let hd = vector(3)
let hd[0] = v(VD1) - v(x1.TAIL) - abs(@m.x1.xmt.msky130_fd_pr__pfet_01v8[vdsat])
let hd[1] = v(VD2) - v(x2.TAIL) - abs(@m.x2.xmt.msky130_fd_pr__pfet_01v8[vdsat])
let hd[2] = v(VDDA) - v(x3.TAIL) - abs(@m.x3.xmt.msky130_fd_pr__pfet_01v8[vdsat])
let tail_headroom = vecmin(hd)
let ota1_ua = 1e6*i(va1)
let ota2_ua = 1e6*i(va2)
let ota1_mw = 1e3*i(va1)*v(VDDA)
echo "out_cm_v = $&out_cm"
echo "in_cm_v = $&in_cm"
echo "tail_headroom_v = $&tail_headroom"
echo "ota1_supply_ua = $&ota1_ua"
echo "ota2_supply_ua = $&ota2_ua"
echo "ota1_power_mw = $&ota1_mw"

* differential loops, Tian: voltage injection, then current injection
alter @vz1p[acmag] = 0.5
alter @vz1n[acmag] = 0.5
alter @vz1n[acphase] = 180
alter @vz2p[acmag] = 0.5
alter @vz2n[acmag] = 0.5
alter @vz2n[acphase] = 180
alter @vz3p[acmag] = 0.5
alter @vz3n[acmag] = 0.5
alter @vz3n[acphase] = 180
alter @vcf[acmag] = 0
ac dec 20 1k 10g
alter @vz1p[acmag] = 0
alter @vz1n[acmag] = 0
alter @vz2p[acmag] = 0
alter @vz2n[acmag] = 0
alter @vz3p[acmag] = 0
alter @vz3n[acmag] = 0
alter @iz1p[acmag] = 0.5
alter @iz1n[acmag] = 0.5
alter @iz1n[acphase] = 180
alter @iz2p[acmag] = 0.5
alter @iz2n[acmag] = 0.5
alter @iz2n[acphase] = 180
alter @iz3p[acmag] = 0.5
alter @iz3n[acmag] = 0.5
alter @iz3n[acphase] = 180
ac dec 20 1k 10g
alter @iz1p[acmag] = 0
alter @iz1n[acmag] = 0
alter @iz2p[acmag] = 0
alter @iz2n[acmag] = 0
alter @iz3p[acmag] = 0
alter @iz3n[acmag] = 0

* CMFB loops: CMC driven, then both outputs driven
alter @vcf[acmag] = 1
alter cc1 = 1
alter cc2 = 1
ac dec 20 1k 10g
alter cc1 = 1e-18
alter cc2 = 1e-18
alter co1p = 1
alter co1n = 1
alter co2p = 1
alter co2n = 1
ac dec 20 1k 10g

* loop gains in the last plot
let tv1 = -(ac1.v(VG1P) - ac1.v(VG1N))/(ac1.v(IN1P) - ac1.v(IN1N))
let if1 = -(ac2.i(vz1p) - ac2.i(vz1n))
let ti1 = (1 - if1)/if1
let t1 = (tv1*ti1 - 1)/(tv1 + ti1 + 2)
let tv2 = -(ac1.v(VG2P) - ac1.v(VG2N))/(ac1.v(IN2P) - ac1.v(IN2N))
let if2 = -(ac2.i(vz2p) - ac2.i(vz2n))
let ti2 = (1 - if2)/if2
let t2 = (tv2*ti2 - 1)/(tv2 + ti2 + 2)
let tv3 = -(ac1.v(VG3P) - ac1.v(VG3N))/(ac1.v(IN3P) - ac1.v(IN3N))
let if3 = -(ac2.i(vz3p) - ac2.i(vz3n))
let ti3 = (1 - if3)/if3
let t3 = (tv3*ti3 - 1)/(tv3 + ti3 + 2)
let a1 = (ac1.v(OUT1P) - ac1.v(OUT1N))/(ac1.v(IN1P) - ac1.v(IN1N))
let a2 = (ac1.v(OUT2P) - ac1.v(OUT2N))/(ac1.v(IN2P) - ac1.v(IN2N))
let tc1 = -(0.5*(ac3.v(OUT1P) + ac3.v(OUT1N))/ac3.v(x1.CMC))*(v(x1.CMC)/(0.5*(v(OUT1P) + v(OUT1N))))
let tc2 = -(0.5*(ac3.v(OUT2P) + ac3.v(OUT2N))/ac3.v(x2.CMC))*(v(x2.CMC)/(0.5*(v(OUT2P) + v(OUT2N))))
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
let pm1 = 180 + ph1
let pm2 = 180 + ph2
let pm3 = 180 + ph3
let pmc1 = 180 + phc1
let pmc2 = 180 + phc2
let pm_dm = min(pm1, pm2)
let pm_cm = min(pmc1, pmc2)
let ugf = 1e-6*min(fu1, fu2)
let gain = 20*log10(min(a01, a02))
echo "pm_dm_deg = $&pm_dm"
echo "pm_cm_deg = $&pm_cm"
echo "pm_rst_deg = $&pm3"
echo "ugf_mhz = $&ugf"
let ugf1 = 1e-6*fu1
let ugf2 = 1e-6*fu2
echo "ugf_ota1_mhz = $&ugf1"
echo "ugf_ota2_mhz = $&ugf2"
echo "dc_gain_db = $&gain"
rusage time
.endc
.end
