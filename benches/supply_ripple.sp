supply_ripple: 5 MHz VDDA ripple to the differential output of OTA1 in its integrating-phase network
.include $ROOT/benches/include/supplies.spice
.include $ROOT/benches/include/refs.spice
.include $ROOT/benches/include/ota_network.spice

xsup VBENCH VDDD 0 supplies
vrip VBENCH VDDA dc 0 ac 1
xref VREFP VREFN VCM VCMI IBIAS VDDA 0 refs
xbias IBIAS IB1 IB2 VDDA 0 bias

* phases frozen in P1
vp1 P1 0 {vddd}
vp1b P1B 0 0
vp2 P2 0 0
vp2b P2B 0 {vddd}
vboot VBOOT 0 {vcm+vdd}

x1 VGP VGN OUTP OUTN VCM IB1 P1 P1B P2 P2B VDDA 0 ota
xn1 VGP VGN OUTP OUTN VREFN VCMI VCM VDDA VBOOT VDDA 0 res1_frozen

* OTA2 keeps its share of the bias and supply
x2 VG2P VG2N OUT2P OUT2N VCM IB2 P1 P1B P2 P2B VDDA 0 ota
xn2 VG2P VG2N OUT2P OUT2N VREFN VCMI VCM VDDA VBOOT VDDA 0 res2_frozen

* charge held on Ci and on the CMFB capacitors, as DC levels through 1 Gohm
bqp qp 0 v = v(OUTN) - v(VCM) + v(VCMI)
bqn qn 0 v = v(OUTP) - v(VCM) + v(VCMI)
rqp qp VGP 1g
rqn qn VGN 1g
bqc qc 0 v = 0.5*(v(OUTP)+v(OUTN)) - v(VCM) + v(x1.VB)
rqc qc x1.CMC 1g
bq2p q2p 0 v = v(OUT2N) - v(VCM) + v(VCMI)
bq2n q2n 0 v = v(OUT2P) - v(VCM) + v(VCMI)
rq2p q2p VG2P 1g
rq2n q2n VG2N 1g
bq2c q2c 0 v = 0.5*(v(OUT2P)+v(OUT2N)) - v(VCM) + v(x2.VB)
rq2c q2c x2.CMC 1g

.control
save OUTP OUTN VGP VGN
op
let ocm = 0.5*(v(OUTP)+v(OUTN))
let odm = v(OUTP)-v(OUTN)
echo "out_cm_v = $&ocm"
echo "out_dm_v = $&odm"
ac lin 3 4.9meg 5.1meg
let vo = abs(v(OUTP)-v(OUTN))
meas ac vo5 find vo at=5meg
let rej = -20*log10(vo5)
echo "rejection_db = $&rej"
rusage time
.endc
.end
