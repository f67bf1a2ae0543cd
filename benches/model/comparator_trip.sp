model comparator_trip: trip points of the extracted comparator after a negative and after a positive decision
.include $SIGNOFF_HEADER
$MISMATCH
.include $SIGNOFF_NETLIST
.include $ROOT/benches/include/supplies.spice

.subckt benchinv in out vdd vss wp=2 wn=1
xp out in vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w={wp} ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xn out in vss vss sky130_fd_pr__nfet_01v8 l=0.15 w={wn} ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends benchinv

.param vcm=0.9 big=50m

xsup vdda vddd 0 supplies

* strobe 20 ns high every 50 ns through an inverter pair, as in the comparator bench
vst stsrc 0 pulse(0 {vddd} 10n 0.3n 0.3n 19.7n 50n)
rst stsrc st0 50
xs1 st0 st1 vddd 0 benchinv wp=2 wn=1
xs2 st1 strobe vddd 0 benchinv wp=4 wn=2

* differential input: -big, probe, +big, probe, each set 10 ns before its strobe. The first
* probe takes vtripn, the second vtripp, so one run searches both trip points.
vseq seq 0 pwl(0 {-big} 50n {-big} 51n 0 100n 0 101n {big} 150n {big} 151n 0)
vsel sel 0 pwl(0 0 100n 0 101n 1)
vtripn tripn 0 dc 0
vtripp tripp 0 dc 0
bip nip 0 v = {vcm} + 0.5*(v(seq) + v(tripn)*(1 - v(sel)) + v(tripp)*v(sel))
bin nin 0 v = {vcm} - 0.5*(v(seq) + v(tripn)*(1 - v(sel)) + v(tripp)*v(sel))
rip nip inp 1k
rin nin inn 1k

xdut inp inn strobe d db vddd 0 comparator
cd d 0 20f
cdb db 0 20f

.control
set num_threads=1
save v(d) v(vddd)

* Bisection on both trip points at once, or on the first one alone. alter
* changes only the sources, so a mismatch sample keeps its draw. The search state lives in
* the const plot and each run's plot is dropped after its decisions are read.
setplot const
let both = $BOTH
let lower_n = -$SEARCH
let upper_n = $SEARCH
let lower_p = -$SEARCH
let upper_p = $SEARCH
let history_errors = 0
let wrong = 0
let high_n = 0
let high_p = 0
let step = 0
while step lt $STEPS
  let middle_n = (lower_n + upper_n)/2
  let middle_p = (lower_p + upper_p)/2
  alter vtripn dc = $&middle_n
  alter vtripp dc = $&middle_p
  tran 0.1n $STOP
  set run_plot = $curplot
  meas tran supply avg v(vddd) from=40n to=45n
  meas tran d_neg find v(d) at=58n
  meas tran d_probe_n find v(d) at=108n
  let const.wrong = d_neg gt supply/2
  let const.high_n = d_probe_n gt supply/2
  if const.both
    meas tran d_pos find v(d) at=158n
    meas tran d_probe_p find v(d) at=199n
    let const.wrong = const.wrong or (d_pos lt supply/2)
    let const.high_p = d_probe_p gt supply/2
  end
  setplot const
  destroy $run_plot
  let history_errors = history_errors + wrong
  if high_n
    let upper_n = middle_n
  else
    let lower_n = middle_n
  end
  if high_p
    let upper_p = middle_p
  else
    let lower_p = middle_p
  end
  let step = step + 1
end

let trip_n = 500*(lower_n + upper_n)
let trip_p = 500*(lower_p + upper_p)
echo "trip_after_neg_mv = $&trip_n"
if both
  echo "trip_after_pos_mv = $&trip_p"
end
echo "history_errors = $&history_errors"
rusage time
.endc
.end
