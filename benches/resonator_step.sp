tulbpsd resonator_step: res1 settling, 0.4 V steps and a preset path-exchange jump
.include $ROOT/spice/res1.spice
.include $ROOT/spice/res2.spice
.include $ROOT/benches/include/supplies.spice
.include $ROOT/benches/include/refs.spice
.include $ROOT/benches/include/clock.spice

xsup vdda vddd 0 supplies
xref vrefp vrefn vcm vcmi ibias vdda 0 refs
xclk clk 0 clock
xbias ibias ib1 ib2 vdda 0 bias
xgen clk rst p1 p1b p2 p2b p1a p2a p1s p1x p2s p2x p1as p1ax p2as p2ax
+ strobe rsta rstb vddd 0 clkgen
xdac d db strobe p1 p2 p1a p2a r1a_p r1a_n r1b_p r1b_n r2a_p r2a_n r2b_p r2b_n vddd 0 dacdrv

* input +0.8 V differential for the steps, zero for the jump case
vinp inpv 0 pwl(0 1.3 600n 1.3 601n 0.9)
vinn innv 0 pwl(0 0.5 600n 0.5 601n 0.9)
rinp inpv inp 50
rinn innv inn 50

* reset twice: before the steps and before the jump case
vrst rstv 0 pwl(0 {vddd} 300n {vddd} 300.5n 0 600n 0 600.5n {vddd} 800n {vddd} 800.5n 0)
rrst rstv rst 50

* decisions as the comparator's SR latch gives them: v = -1, then one +1 +1 -1 -1 burst to build the jump
vd dv 0 pwl(0 0 835n 0 835.2n {vddd} 935n {vddd} 935.2n 0)
vdb dbv 0 pwl(0 {vddd} 835n {vddd} 835.2n 0 935n 0 935.2n {vddd})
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

.options reltol=1e-4
.tran 0.1n 1.5u 0 0.1n

.control
save v(p1) v(p2) v(p1a) v(p2a) v(u1p) v(u1n)
run
rusage time
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata step_wave.txt v(p1) v(p2) v(p1a) v(p2a) v(u1p) v(u1n)
.endc
.end
