clkgen and dacdrv: sampling spacing, non-overlap, advance, strobe and decision order
.include $ROOT/benches/include/supplies.spice
.include $ROOT/benches/include/clock.spice

* separate supplies so each block's current can be read
xsc vdda_c VDDC 0 supplies
xsd vdda_d VDDR 0 supplies

* clock held at its mean through the operating point, so the coupling cap starts near its final charge
xclk CLK cref clock
vcref cref 0 pwl(0 {vddd/2} 20n {vddd/2} 21n 0)
.options reltol=1e-4
vrst rstv 0 pwl(0 {vddd} 400n {vddd} 401n 0)
rrst rstv RST 1k

xcg CLK RST P1 P1B P2 P2B P1A P2A P1S P1X P2S P2X P1AS P1AX P2AS P2AX STROBE RSTA RSTB VDDC 0 clkgen

* loads: gates driven in the macro (charge of a rail step, ff_hot) plus wire, 50 fF or the macro's estimate
* switch nfet W4 3.8 fF, OTA nfet W1 0.95 fF, OTA pfet W2 1.4 fF, pswitch input 8.1 fF, bootsw EN 6.9 fF, comparator strobe 10 fF
* P1, P2: 16 OTA nfets, 4 nswitch, 4 pswitch, 4 bootsw, 80 fF wire
cp1 P1 0 170f
cp2 P2 0 170f
* P1A, P2A: 8 nswitch, 60 fF wire
cp1a P1A 0 90f
cp2a P2A 0 90f
* select phases: 4 bootsw each
cp1s P1S 0 80f
cp1x P1X 0 80f
cp2s P2S 0 80f
cp2x P2X 0 80f
* advanced select phases: 4 nswitch each
cp1as P1AS 0 65f
cp1ax P1AX 0 65f
cp2as P2AS 0 65f
cp2ax P2AX 0 65f
* P1B, P2B: 16 OTA pfets
cp1b P1B 0 75f
cp2b P2B 0 75f
cst STROBE 0 60f
* RSTA, RSTB: 8 nswitch and 4 pswitch each
crsta RSTA 0 115f
crstb RSTB 0 115f

* comparator latch stand-in: known decisions, 0.2 ns edges through 1k, 3 ns after each strobe
vd dv 0 pwl(
+ 0 {vddd} 129.5n {vddd} 129.7n 0 179.5n 0 179.7n {vddd} 229.5n {vddd} 229.7n 0
+ 279.5n 0 279.7n {vddd} 329.5n {vddd} 329.7n 0 429.5n 0 429.7n {vddd}
+ 679.5n {vddd} 679.7n 0 729.5n 0 729.7n {vddd} 779.5n {vddd} 779.7n 0
+ 979.5n 0 979.7n {vddd} 1129.5n {vddd} 1129.7n 0 1279.5n 0 1279.7n {vddd}
+ 1329.5n {vddd} 1329.7n 0 1429.5n 0 1429.7n {vddd} 1479.5n {vddd} 1479.7n 0
+ 1579.5n 0 1579.7n {vddd} 1679.5n {vddd} 1679.7n 0)
vdb dbv 0 pwl(
+ 0 0 129.5n 0 129.7n {vddd} 179.5n {vddd} 179.7n 0 229.5n 0 229.7n {vddd}
+ 279.5n {vddd} 279.7n 0 329.5n 0 329.7n {vddd} 429.5n {vddd} 429.7n 0
+ 679.5n 0 679.7n {vddd} 729.5n {vddd} 729.7n 0 779.5n 0 779.7n {vddd}
+ 979.5n {vddd} 979.7n 0 1129.5n 0 1129.7n {vddd} 1279.5n {vddd} 1279.7n 0
+ 1329.5n 0 1329.7n {vddd} 1429.5n {vddd} 1429.7n 0 1479.5n 0 1479.7n {vddd}
+ 1579.5n {vddd} 1579.7n 0 1679.5n 0 1679.7n {vddd})
rd dv D 1k
rdb dbv DB 1k

xdd D DB P1A P2A R1A_P R1A_N R1B_P R1B_N R2A_P R2A_N R2B_P R2B_N VDDR 0 dacdrv

* reference switch gates: one nswitch and one pswitch each
cr1ap R1A_P 0 62f
cr1an R1A_N 0 62f
cr1bp R1B_P 0 62f
cr1bn R1B_N 0 62f
cr2ap R2A_P 0 62f
cr2an R2A_N 0 62f
cr2bp R2B_P 0 62f
cr2bn R2B_N 0 62f

.control
save v(VDDC) v(P1) v(P2) v(P1A) v(P2A) v(STROBE) v(RSTA) v(RSTB) v(P1S) v(P1X) v(P2S) v(P2X) v(P1AS) v(P1AX) v(P2AS) v(P2AX)
save v(R1A_P) v(R1A_N) v(R1B_P) v(R1B_N) v(R2A_P) v(R2A_N) v(R2B_P) v(R2B_N) i(v.xsc.vddd) i(v.xsd.vddd)
setplot const
compose w values 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0
let run = 0
let e05 = 0
let e1 = 0
let e2 = 0
let iclk = 0
let idac = 0
let errall = 0
let gap_all = 1
let advmin_all = 1
let advmax_all = 0
let lagmin_all = 1
let erise_all = 1
let efall_all = 1
let shigh_all = 1
let slow_all = 1
let edge_all = 0
let daterr_all = 0
let checked_all = 0
let rsterr_all = 0
let selerr_all = 0
let spacing_1n = 0
let spacing_duty = 0

* the coupling cap starts near its final charge; by 0.7 us the spacing is within 1 ps of its settled value
set tstop = 1.15u
let tm0 = 0.7u
let tm4 = tm0 + 400n
let tedg = tm0 + 100n
let nmax = 22

* the fourth run repeats 1 ns edges with the high time 100 ps long (50.1% duty)
foreach te 0.5n 1n 2n 1n
  alterparam tedge=$te
  if const.run eq 3
    alterparam tduty=100p
  end
  reset
  tran 0.1n $tstop
  let const.run = const.run + 1

  let tm0 = const.tm0
  let tm4 = const.tm4
  let tedg = const.tedg
  let nmax = const.nmax

  * supply level from the run itself
  meas tran vdm avg v(VDDC) from=$&tm0 to=$&tm4
  let half = vdm/2
  let lo = vdm/10
  let hi = vdm*0.9

  * sampling spacing, gap, advance and strobe, cycle by cycle after the bias has settled
  let err = 0
  let gap = 1
  let advmin = 1
  let advmax = 0
  let lagmin = 1
  let erise = 1
  let efall = 1
  let ea2 = v(R2A_P) + v(R2A_N)
  let ea3 = v(R1A_P) + v(R1A_N)
  let eb2 = v(R2B_P) + v(R2B_N)
  let shigh = 1
  let slow = 1
  let spacing_sum = 0
  let k = 0
  while k lt 4
    let t0 = tm0 + k*100n
    let td = t0 + 50n
    let fa1 = -1
    let fa2 = -1
    let f1 = -1
    let f2 = -1
    meas tran fa1 when v(P1A)=$&half fall=1 td=$&td
    meas tran fa2 when v(P2A)=$&half fall=1 td=$&td
    meas tran f1 when v(P1)=$&half fall=1 td=$&td
    meas tran f2 when v(P2)=$&half fall=1 td=$&td
    if fa1 lt 0 or fa2 lt 0 or f1 lt 0 or f2 lt 0
      let err = 1
    end
    let spacing_sum = spacing_sum + fa2 - fa1 - 50n
    let e = abs(fa2 - fa1 - 50n)
    if e gt err
      let err = e
    end
    let a1 = f1 - fa1
    let a2 = f2 - fa2
    let advmin = min(advmin, min(a1, a2))
    let advmax = max(advmax, max(a1, a2))

    * non-overlap at 10 percent of the supply, both directions
    let g1f = -1
    let g2r = -1
    let g2f = -1
    let g1r = -1
    meas tran g1f when v(P1)=$&lo fall=1 td=$&td
    meas tran g2r when v(P2)=$&lo rise=1 td=$&td
    meas tran g2f when v(P2)=$&lo fall=1 td=$&t0
    meas tran g1r when v(P1)=$&lo rise=1 td=$&t0
    if g1f lt 0 or g2r lt 0 or g2f lt 0 or g1r lt 0
      let gap = -1
    end
    let gap = min(gap, min(g2r - g1f, g1r - g2f))

    * advanced phases rise with or after their phase
    let r1 = -1
    let ra1 = -1
    meas tran r1 when v(P1)=$&half rise=1 td=$&t0
    meas tran ra1 when v(P1A)=$&half rise=1 td=$&t0
    let lagmin = min(lagmin, ra1 - r1)

    * strobe high and low time
    let sr = -1
    let sf = -1
    let sr2 = -1
    meas tran sr when v(STROBE)=$&half rise=1 td=$&td
    meas tran sf when v(STROBE)=$&half fall=1 td=$&sr
    meas tran sr2 when v(STROBE)=$&half rise=1 td=$&sf
    if sr lt 0 or sf lt 0 or sr2 lt 0
      let shigh = -1
    end
    let shigh = min(shigh, sf - sr)
    let slow = min(slow, sr2 - sf)

    * decision enables inside their phase
    let tb = t0 + 100n
    meas tran pr1 when v(P1)=$&half rise=1 td=$&t0
    meas tran pf1 when v(P1)=$&half fall=1 td=$&td
    meas tran pr2 when v(P2)=$&half rise=1 td=$&td
    meas tran pf2 when v(P2)=$&half fall=1 td=$&tb
    meas tran er1 when ea2=$&half rise=1 td=$&t0
    meas tran ef1 when ea2=$&half fall=1 td=$&td
    meas tran er3 when ea3=$&half rise=1 td=$&t0
    meas tran ef3 when ea3=$&half fall=1 td=$&td
    meas tran er2 when eb2=$&half rise=1 td=$&td
    meas tran ef2 when eb2=$&half fall=1 td=$&tb
    let erise = min(erise, min(min(er1 - pr1, er3 - pr1), er2 - pr2))
    let efall = min(efall, min(min(pf1 - ef1, pf1 - ef3), pf2 - ef2))
    let k = k + 1
  end

  * 10 to 90 percent edges at the loads, one cycle
  let edge = 0
  foreach node P1 P2 P1A P2A P1S P2X P1AS P2AX STROBE
    let tr = -1
    let tf = -1
    meas tran tr trig v($node) val=$&lo rise=1 td=$&tedg targ v($node) val=$&hi rise=1 td=$&tedg
    meas tran tf trig v($node) val=$&hi fall=1 td=$&tedg targ v($node) val=$&lo fall=1 td=$&tedg
    if tr lt 0 or tf lt 0
      let edge = 1
    end
    let edge = max(edge, max(tr, tf))
  end

  * path exchange: each gated phase on in alternate uses, selects steady inside a phase
  let selerr = 0
  let k = 0
  while k lt 3
    let tm1 = tm0 + k*100n + 50n
    let tm2 = tm1 + 50n
    let tm1n = tm1 + 100n
    let tm2n = tm2 + 100n
    meas tran s1 find v(P1S) at=$&tm1
    meas tran x1 find v(P1X) at=$&tm1
    meas tran s1n find v(P1S) at=$&tm1n
    meas tran as1 find v(P1AS) at=$&tm1
    meas tran ax1 find v(P1AX) at=$&tm1
    meas tran s2 find v(P2S) at=$&tm2
    meas tran x2 find v(P2X) at=$&tm2
    meas tran s2n find v(P2S) at=$&tm2n
    meas tran as2 find v(P2AS) at=$&tm2
    meas tran ax2 find v(P2AX) at=$&tm2
    if (s1 gt half) eq (x1 gt half) or (s1 gt half) eq (s1n gt half) or (as1 gt half) ne (s1 gt half) or (ax1 gt half) ne (x1 gt half)
      let selerr = selerr + 1
    end
    if (s2 gt half) eq (x2 gt half) or (s2 gt half) eq (s2n gt half) or (as2 gt half) ne (s2 gt half) or (ax2 gt half) ne (x2 gt half)
      let selerr = selerr + 1
    end
    let k = k + 1
  end

  * decision order, mid-phase, from phase 3
  let daterr = 0
  let checked = 0
  let n = 3
  while n lt nmax
    let tm = 25n + n*50n + 25n
    meas tran r2ap find v(R2A_P) at=$&tm
    meas tran r2an find v(R2A_N) at=$&tm
    meas tran r1ap find v(R1A_P) at=$&tm
    meas tran r1an find v(R1A_N) at=$&tm
    meas tran r2bp find v(R2B_P) at=$&tm
    meas tran r2bn find v(R2B_N) at=$&tm
    meas tran r1bp find v(R1B_P) at=$&tm
    meas tran r1bn find v(R1B_N) at=$&tm
    let v2 = const.w[n-1]
    let v3 = const.w[n-2]
    if n - 2*floor(n/2) eq 0
      let a2 = (r2ap gt half) eq v2 and (r2an gt half) eq 1 - v2
      let a3 = (r1ap gt half) eq v3 and (r1an gt half) eq 1 - v3
      let idle = r2bp gt lo or r2bn gt lo or r1bp gt lo or r1bn gt lo
    else
      let a2 = (r2bp gt half) eq v2 and (r2bn gt half) eq 1 - v2
      let a3 = (r1bp gt half) eq v3 and (r1bn gt half) eq 1 - v3
      let idle = r2ap gt lo or r2an gt lo or r1ap gt lo or r1an gt lo
    end
    if a2 eq 0 or a3 eq 0 or idle
      let daterr = daterr + 1
    end
    let checked = checked + 1
    let n = n + 1
  end

  * resonator clear: RSTA in P2 and RSTB in P1 while RST is high, both low after
  let rsterr = 0
  meas tran ra_on find v(RSTA) at=100n
  meas tran ra_off find v(RSTA) at=150n
  meas tran rb_on find v(RSTB) at=150n
  meas tran rb_off find v(RSTB) at=100n
  meas tran ra_late max v(RSTA) from=0.5u to=$&tm4
  meas tran rb_late max v(RSTB) from=0.5u to=$&tm4
  if ra_on lt hi or rb_on lt hi or ra_off gt lo or rb_off gt lo or ra_late gt lo or rb_late gt lo
    let rsterr = 1
  end

  * supply current over four cycles
  meas tran ic avg i(v.xsc.vddd) from=$&tm0 to=$&tm4
  meas tran id avg i(v.xsd.vddd) from=$&tm0 to=$&tm4

  let errps = err*1e12
  if const.run eq 2
    let const.spacing_1n = spacing_sum/4
  end
  if const.run eq 4
    let const.spacing_duty = spacing_sum/4
    echo "run tedge = $te, 50.1% duty: spacing_err_ps = $&errps"
    continue
  end
  echo "run tedge = $te: spacing_err_ps = $&errps"
  if const.run eq 1
    let const.e05 = errps
  end
  if const.run eq 2
    let const.e1 = errps
  end
  if const.run eq 3
    let const.e2 = errps
  end
  let const.errall = max(const.errall, errps)
  let const.gap_all = min(const.gap_all, gap)
  let const.advmin_all = min(const.advmin_all, advmin)
  let const.advmax_all = max(const.advmax_all, advmax)
  let const.lagmin_all = min(const.lagmin_all, lagmin)
  let const.erise_all = min(const.erise_all, erise)
  let const.efall_all = min(const.efall_all, efall)
  let const.shigh_all = min(const.shigh_all, shigh)
  let const.slow_all = min(const.slow_all, slow)
  let const.edge_all = max(const.edge_all, edge)
  let const.daterr_all = const.daterr_all + daterr
  let const.checked_all = const.checked_all + checked
  let const.rsterr_all = const.rsterr_all + rsterr
  let const.selerr_all = const.selerr_all + selerr
  if const.run eq 1
    let const.iclk = -ic*1e6
    let const.idac = -id*1e6
  end
end

setplot const
let gap_ns = gap_all*1e9
let advance_ns = advmin_all*1e9
let advance_max_ns = advmax_all*1e9
let adv_rise_lag_ns = lagmin_all*1e9
let dac_rise_lag_ns = erise_all*1e9
let dac_fall_lead_ns = efall_all*1e9
let strobe_high_ns = shigh_all*1e9
let strobe_low_ns = slow_all*1e9
let edge_max_ns = edge_all*1e9
echo "spacing_err_ps = $&errall"
let duty_ps = (spacing_duty - spacing_1n)*1e12
echo "duty_sens_ps_per_0p1pct = $&duty_ps"
echo "spacing_err_05_ps = $&e05"
echo "spacing_err_1_ps = $&e1"
echo "spacing_err_2_ps = $&e2"
echo "gap_ns = $&gap_ns"
echo "advance_ns = $&advance_ns"
echo "advance_max_ns = $&advance_max_ns"
echo "adv_rise_lag_ns = $&adv_rise_lag_ns"
echo "dac_rise_lag_ns = $&dac_rise_lag_ns"
echo "dac_fall_lead_ns = $&dac_fall_lead_ns"
echo "strobe_high_ns = $&strobe_high_ns"
echo "strobe_low_ns = $&strobe_low_ns"
echo "edge_max_ns = $&edge_max_ns"
echo "select_errors = $&selerr_all"
echo "rst_errors = $&rsterr_all"
echo "dac_order_errors = $&daterr_all"
echo "dac_phases_checked = $&checked_all"
echo "clkgen_idd_ua = $&iclk"
echo "dacdrv_idd_ua = $&idac"
rusage everything
.endc
.end
