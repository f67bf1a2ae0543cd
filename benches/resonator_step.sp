tulbpsd resonator_step: res1 settling, 0.4 V steps, a preset path-exchange jump and a 1.4 V exchange
.include $ROOT/spice/res1.spice
.include $ROOT/spice/res2.spice
.include $ROOT/benches/include/supplies.spice
.include $ROOT/benches/include/refs.spice
.include $ROOT/benches/include/clock.spice

xsup vdda vddd 0 supplies
xref vrefp vrefn vcm vcmi ibias vdda 0 refs
* the bench clock, with the low half at 2.275 us held for three half periods so that the
* 1.4 V exchange phase reaches its final value; vhold cancels the pulse's high time there
vclk clkv hold pulse(0 {vddd} {tclk/4} {tedge} {tedge} {tclk/2-tedge+tduty} {tclk})
vhold hold 0 pwl(0 0 2.325u 0 {2.325u+tedge} {-vddd} 2.375u {-vddd} {2.375u+tedge} 0)
rclk clkv clk 50
xbias ibias ib1 ib2 vdda 0 bias
xgen clk rst p1 p1b p2 p2b p1a p2a p1s p1x p2s p2x p1as p1ax p2as p2ax
+ strobe rsta rstb vddd 0 clkgen
xdac d db p1a p2a r1a_p r1a_n r1b_p r1b_n r2a_p r2a_n r2b_p r2b_n vddd 0 dacdrv

* input +0.8 V differential for the steps, zero for the jump case
vinp inpv 0 pwl(0 1.3 1150n 1.3 1151n 0.9)
vinn innv 0 pwl(0 0.5 1150n 0.5 1151n 0.9)
rinp inpv inp 50
rinn innv inn 50

* reset three times: long enough at first for the common-mode loops to settle from the
* operating point, then shortly before each jump case
vrst rstv 0 pwl(0 {vddd} 900n {vddd} 900.5n 0 1150n 0 1150.5n {vddd} 1300n {vddd} 1300.5n 0
+ 1850n 0 1850.5n {vddd} 2000n {vddd} 2000.5n 0)
rrst rstv rst 50

* decisions as the comparator's SR latch gives them: v = -1, then one +1 +1 -1 -1 burst to build the jump.
* Around the third reset the 5 MHz pattern -1 -1 +1 +1 -1 -1 +1 (each acts two phases later)
* takes path B to -0.8 V and path A to +0.6 V, so B's fourth use from its phase at the
* release is a 1.4 V exchange at 2.279 us
vd dv 0 pwl(0 0 1335n 0 1335.2n {vddd} 1435n {vddd} 1435.2n 0
+ 1985n 0 1985.2n {vddd} 2085n {vddd} 2085.2n 0 2185n 0 2185.2n {vddd})
vdb dbv 0 pwl(0 {vddd} 1335n {vddd} 1335.2n 0 1435n 0 1435.2n {vddd}
+ 1985n {vddd} 1985.2n 0 2085n 0 2085.2n {vddd} 2185n {vddd} 2185.2n 0)
rd dv d 1k
rdb dbv db 1k
cd d 0 20f
cdb db 0 20f

xres1 inp inn u1p u1n vrefp vrefn vcm vcmi ib1
+ p1 p1b p2 p2b p1a p2a p1s p1x p2s p2x p1as p1ax p2as p2ax
+ r1a_p r1a_n r1b_p r1b_n rsta rstb vdda 0 res1
* the next stage as load
xres2 u1p u1n w2p w2n vrefp vrefn vcm vcmi ib2
+ p1 p1b p2 p2b p1a p2a p1s p1x p2s p2x p1as p1ax p2as p2ax
+ r2a_p r2a_n r2b_p r2b_n rsta rstb vdda 0 res2
ccmp1 w2p 0 20f
ccmp2 w2n 0 20f

.options reltol=1e-4 klu
.tran 0.1n 2.44u 0 0.1n

.control
save v(p1) v(p2) v(p1a) v(p2a) v(u1p) v(u1n)
run
rusage everything
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata step_wave.txt v(p1) v(p2) v(p1a) v(p2a) v(u1p) v(u1n)
.endc
.end
