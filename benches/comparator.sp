* comparator resolve time for 1 mV after a large opposite decision

.include $ROOT/benches/include/supplies.spice

.subckt benchinv in out vdd vss wp=2 wn=1
xp out in vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w={wp} ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xn out in vss vss sky130_fd_pr__nfet_01v8 l=0.15 w={wn} ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends benchinv

.param vcm=0.9 vos=0 big=50m small=1m

xsup vdda vddd 0 supplies

* strobe 20 ns high every 50 ns through an inverter pair like the clock generator's driver
vst stsrc 0 pulse(0 {vddd} 10n 0.3n 0.3n 19.7n 50n)
rst stsrc st0 50
xs1 st0 st1 vddd 0 benchinv wp=2 wn=1
xs2 st1 strobe vddd 0 benchinv wp=4 wn=2

* inputs through 1 kohm each, more than OTA2's output impedance at these frequencies
* differential sequence -big, +small, +big, -small, each set 10 ns before its strobe
vip nip 0 pwl(0 {vcm-big/2+vos/2} 50n {vcm-big/2+vos/2} 51n {vcm+small/2+vos/2} 100n {vcm+small/2+vos/2}
+ 101n {vcm+big/2+vos/2} 150n {vcm+big/2+vos/2} 151n {vcm-small/2+vos/2})
vin nin 0 pwl(0 {vcm+big/2-vos/2} 50n {vcm+big/2-vos/2} 51n {vcm-small/2-vos/2} 100n {vcm-small/2-vos/2}
+ 101n {vcm-big/2-vos/2} 150n {vcm-big/2-vos/2} 151n {vcm+small/2-vos/2})
rip nip inp 1k
rin nin inn 1k

xdut inp inn strobe d db vddd 0 comparator

* decision pipeline input and wiring
cd d 0 20f
cdb db 0 20f

.tran 0.02n 200n
.save v(strobe) v(d) v(db) v(vddd) v(inp) v(inn)

.control
* Find the trip point first by bisection with no 1 mV step. The 1 mV cases are then applied
* around the untrimmed offset, so a mismatch sample tests resolution and not the offset.
set lower = -0.03
set upper = 0.03
alterparam small=0
repeat 12
  let middle = ($lower + $upper) / 2
  alterparam vos = $&middle
  reset
  tran 0.02n 110n
  meas tran vprobe avg v(vddd) from=55n to=60n
  meas tran dprobe find v(d) at=108n
  if dprobe gt vprobe / 2
    set upper = "$&middle"
  else
    set lower = "$&middle"
  end
end
let trip = ($lower + $upper) / 2
let offset_mv = trip * 1000
set offset = "$&offset_mv"
alterparam vos = $&trip
alterparam small = 1m
reset
run

meas tran vsupply avg v(vddd) from=55n to=60n
let half = vsupply / 2
let hi = 0.9 * vsupply
let lo = 0.1 * vsupply

* decisions held just before the next strobe
meas tran d1 find v(d) at=58n
meas tran d2 find v(d) at=108n
meas tran d3 find v(d) at=158n
meas tran d4 find v(d) at=199n
let decision_pos = (d2 gt half) * (d1 lt half)
let decision_neg = (d4 lt half) * (d3 gt half)

echo "offset_mv = $offset"
echo "decision_pos = $&decision_pos"
echo "decision_neg = $&decision_neg"
if decision_pos * decision_neg = 1
  * strobe at half supply to both latch outputs at 90 % of their swing
  meas tran tsp when v(strobe)=$&half rise=2
  meas tran tdp when v(d)=$&hi rise=1 td=60n
  meas tran tdbp when v(db)=$&lo fall=1 td=60n
  meas tran tsn when v(strobe)=$&half rise=4
  meas tran tdn when v(d)=$&lo fall=1 td=160n
  meas tran tdbn when v(db)=$&hi rise=1 td=160n
  let resolve_pos_ns = (max(tdp, tdbp) - tsp) * 1e9
  let resolve_neg_ns = (max(tdn, tdbn) - tsn) * 1e9

  * kickback seen at the inputs during the +1 mV decision
  meas tran kick_p max v(inp) from=60n to=70n
  meas tran kick_n max v(inn) from=60n to=70n

  let resolve_ns = max(resolve_pos_ns, resolve_neg_ns)
  echo "resolve_pos_ns = $&resolve_pos_ns"
  echo "resolve_neg_ns = $&resolve_neg_ns"
  echo "resolve_ns = $&resolve_ns"
else
  echo "wrong decision, no resolve time"
end
rusage everything
.endc

.end
