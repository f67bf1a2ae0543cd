* switch on-resistance: bootsw over the signal range, nswitch and pswitch at their levels

.include $ROOT/benches/include/supplies.spice

.subckt benchinv in out vdd vss wp=2 wn=1
xp out in vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w={wp} ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xn out in vss vss sky130_fd_pr__nfet_01v8 l=0.15 w={wn} ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends benchinv

xsup vdda vddd 0 supplies

* enable 45 ns high every 100 ns, as from the clock generator
ven ensrc 0 pulse(0 {vddd} 20n 0.3n 0.3n 44.7n 100n)
rven ensrc en0 50
xd1 en0 en1 vddd 0 benchinv wp=2 wn=1
xd2 en1 en vddd 0 benchinv wp=8 wn=4

* bootsw at six levels of A, B pulled 0.1 V above through 1 kohm
va0 na0 0 0.4
ra0 na0 a0 50
vb0 nb0 0 0.5
rb0 nb0 b0 1k
xs0 a0 b0 en vdda 0 bootsw
va1 na1 0 0.6
ra1 na1 a1 50
vb1 nb1 0 0.7
rb1 nb1 b1 1k
xs1 a1 b1 en vdda 0 bootsw
va2 na2 0 0.8
ra2 na2 a2 50
vb2 nb2 0 0.9
rb2 nb2 b2 1k
xs2 a2 b2 en vdda 0 bootsw
va3 na3 0 1.0
ra3 na3 a3 50
vb3 nb3 0 1.1
rb3 nb3 b3 1k
xs3 a3 b3 en vdda 0 bootsw
va4 na4 0 1.2
ra4 na4 a4 50
vb4 nb4 0 1.3
rb4 nb4 b4 1k
xs4 a4 b4 en vdda 0 bootsw
va5 na5 0 1.4
ra5 na5 a5 50
vb5 nb5 0 1.5
rb5 nb5 b5 1k
xs5 a5 b5 en vdda 0 bootsw

* nswitch at VCMI and VREFN, pswitch at VREFP
van nan 0 0.35
ran nan an 50
vbn nbn 0 0.45
rbn nbn bn 1k
xn an bn en vdda 0 nswitch
vam nam 0 0.5
ram nam am 50
vbm nbm 0 0.6
rbm nbm bm 1k
xm am bm en vdda 0 nswitch
vap nap 0 1.3
rap nap ap 50
vbp nbp 0 1.2
rbp nbp bp 1k
xp ap bp en vdda 0 pswitch

* vcmboost: one boosted line for four switches at VCM as in res2, each B pulled 0.1 V
* above through 1 kohm; the first one is measured
vag nag 0 0.9
rag nag ag 50
xgb ag gl en vdda 0 vcmboost
cgl gl 0 20f
vbq nbq 0 1.0
rbq0 nbq bq0 1k
rbq1 nbq bq1 1k
rbq2 nbq bq2 1k
rbq3 nbq bq3 1k
xq0 ag gl bq0 0 sky130_fd_pr__nfet_01v8_lvt l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0
xq1 ag gl bq1 0 sky130_fd_pr__nfet_01v8_lvt l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0
xq2 ag gl bq2 0 sky130_fd_pr__nfet_01v8_lvt l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0
xq3 ag gl bq3 0 sky130_fd_pr__nfet_01v8_lvt l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0

* turn-off race: A held as OTA1's output in res1 (0.58 pF Miller, 0.2 pF CMFB sense, 0.1 pF
* refresh, Cs2 and wire, about 1 pF), through 1 kohm because the output stage is stronger and
* the dip then errs high; B as an integrating plate whose other side has already opened.
* Their enable has its own driver, so that the edges of the cases above keep their load.
rvenr ensrc enr0 50
xd3 enr0 enr1 vddd 0 benchinv wp=2 wn=1
xd4 enr1 enr vddd 0 benchinv wp=8 wn=4
vl0 nl0 0 0.5
rl0 nl0 l0 1k
cl0 l0 0 1p
rlb0 l0 lb0 10k
clb0 lb0 0 100f
xr0 l0 lb0 enr vdda 0 bootsw
vl1 nl1 0 0.9
rl1 nl1 l1 1k
cl1 l1 0 1p
rlb1 l1 lb1 10k
clb1 lb1 0 100f
xr1 l1 lb1 enr vdda 0 bootsw
vl2 nl2 0 1.3
rl2 nl2 l2 1k
cl2 l2 0 1p
rlb2 l2 lb2 10k
clb2 lb2 0 100f
xr2 l2 lb2 enr vdda 0 bootsw

* the same race in vcmboost, its A at VCM loaded as bootsw's and four switches on the line
vlq nlq 0 0.9
rlq nlq lq 1k
clq lq 0 1p
xgr lq glr enr vdda 0 vcmboost
cglr glr 0 20f
rlq0 lq lq0 10k
clq0 lq0 0 100f
rlq1 lq lq1 10k
clq1 lq1 0 100f
rlq2 lq lq2 10k
clq2 lq2 0 100f
rlq3 lq lq3 10k
clq3 lq3 0 100f
xr3 lq glr lq0 0 sky130_fd_pr__nfet_01v8_lvt l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0
xr4 lq glr lq1 0 sky130_fd_pr__nfet_01v8_lvt l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0
xr5 lq glr lq2 0 sky130_fd_pr__nfet_01v8_lvt l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0
xr6 lq glr lq3 0 sky130_fd_pr__nfet_01v8_lvt l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0

.tran 0.05n 300n
.save v(en) v(vdda) v(a0) v(b0) v(a1) v(b1) v(a2) v(b2) v(a3) v(b3) v(a4) v(b4) v(a5) v(b5)
+ v(an) v(bn) v(am) v(bm) v(ap) v(bp) v(xs0.gate) v(xs5.gate) v(ag) v(bq0) v(gl)
+ v(enr) v(l0) v(l1) v(l2) v(lq)

.control
run
let ok = 1
let ron = vector(6)
let level = vector(6)
let i = 0
while i < 6
  let level[i] = 0.4 + 0.2 * i
  meas tran va avg v(a$&i) from=240n to=260n
  meas tran vb avg v(b$&i) from=240n to=260n
  if ( vb - va ) <= 0
    let ok = 0
  end
  let current = (level[i] + 0.1 - vb) / 1000
  let ron[i] = (vb - va) / current
  let r = ron[i]
  echo "ron_a$&i = $&r"
  let i = i + 1
end

meas tran vsupply avg v(vdda) from=240n to=260n
meas tran gate_lo avg v(xs0.gate) from=240n to=260n
meas tran gate_hi avg v(xs5.gate) from=240n to=260n
let boost_lo = gate_lo - 0.4
let boost_hi = gate_hi - 1.4
let boost_ratio = min(boost_lo, boost_hi) / vsupply

* gate edges at A = 1.4 V, from EN at half supply to 90 % of the boost and back to 10 %
let half = vsupply / 2
let up = 1.4 + 0.9 * boost_hi
let down = 0.1 * gate_hi
meas tran ten_on when v(en)=$&half rise=3
meas tran tgate_on when v(xs5.gate)=$&up rise=3
meas tran ten_off when v(en)=$&half fall=3
meas tran tgate_off when v(xs5.gate)=$&down fall=3
let ton_ns = (tgate_on - ten_on) * 1e9
let toff_ns = (tgate_off - ten_off) * 1e9

* the shared VCM line: on-resistance, boost and edges against bootsw's
meas tran vqa avg v(ag) from=240n to=260n
meas tran vqb avg v(bq0) from=240n to=260n
meas tran gate_vcm avg v(gl) from=240n to=260n
let vcm_ron_ohm = (vqb - vqa) / ((1.0 - vqb) / 1000)
let vcm_boost_ratio = (gate_vcm - 0.9) / vsupply
let vup = 0.9 + 0.9 * (gate_vcm - 0.9)
let vdown = 0.1 * gate_vcm
meas tran tvcm_on when v(gl)=$&vup rise=3
meas tran tvcm_off when v(gl)=$&vdown fall=3
let vcm_ton_ns = (tvcm_on - ten_on) * 1e9
let vcm_toff_ns = (tvcm_off - ten_off) * 1e9

* turn-off dip: the lowest A within 10 ns of EN falling, below its level just before
meas tran tenr_off when v(enr)=$&half fall=3
let race = vector(3)
let race_end = tenr_off + 10n
let race_hold = tenr_off - 1n
let i = 0
while i < 3
  meas tran held avg v(l$&i) from=255n to=$&race_hold
  meas tran lowest min v(l$&i) from=$&tenr_off to=$&race_end
  let race[i] = (held - lowest) * 1000
  let i = i + 1
end
let race_dip_mv = vecmax(race)
let race_0v5 = race[0]
let race_0v9 = race[1]
let race_1v3 = race[2]
meas tran held_vcm avg v(lq) from=255n to=$&race_hold
meas tran lowest_vcm min v(lq) from=$&tenr_off to=$&race_end
let vcm_race_dip_mv = (held_vcm - lowest_vcm) * 1000

meas tran vna avg v(an) from=240n to=260n
meas tran vnb avg v(bn) from=240n to=260n
let nswitch_ron_ohm = (vnb - vna) / ((0.45 - vnb) / 1000)
meas tran vma avg v(am) from=240n to=260n
meas tran vmb avg v(bm) from=240n to=260n
let nswitch_vrefn_ron_ohm = (vmb - vma) / ((0.6 - vmb) / 1000)
meas tran vpa avg v(ap) from=240n to=260n
meas tran vpb avg v(bp) from=240n to=260n
let pswitch_ron_ohm = (vpa - vpb) / ((vpb - 1.2) / 1000)

if ok = 1
  let ron_max_ohm = vecmax(ron)
  let ron_min_ohm = vecmin(ron)
  let ron_spread = ron_max_ohm / ron_min_ohm
  echo "ron_max_ohm = $&ron_max_ohm"
  echo "ron_min_ohm = $&ron_min_ohm"
  echo "ron_spread = $&ron_spread"
  echo "boost_ratio = $&boost_ratio"
  echo "ton_ns = $&ton_ns"
  echo "toff_ns = $&toff_ns"
  echo "nswitch_ron_ohm = $&nswitch_ron_ohm"
  echo "nswitch_vrefn_ron_ohm = $&nswitch_vrefn_ron_ohm"
  echo "pswitch_ron_ohm = $&pswitch_ron_ohm"
  echo "vcm_ron_ohm = $&vcm_ron_ohm"
  echo "vcm_boost_ratio = $&vcm_boost_ratio"
  echo "vcm_ton_ns = $&vcm_ton_ns"
  echo "vcm_toff_ns = $&vcm_toff_ns"
  echo "race_dip_0v5_mv = $&race_0v5"
  echo "race_dip_0v9_mv = $&race_0v9"
  echo "race_dip_1v3_mv = $&race_1v3"
  echo "race_dip_mv = $&race_dip_mv"
  echo "vcm_race_dip_mv = $&vcm_race_dip_mv"
else
  echo "no current through a bootsw instance"
end
rusage everything
.endc

.end
