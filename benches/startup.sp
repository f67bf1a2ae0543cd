tulbpsd startup: supply ramp with every capacitor empty, RST held through the ramp
.include $ROOT/spice/tulbpsd.spice
.include $ROOT/benches/include/coil.spice
.include $ROOT/benches/include/clock.spice
.include $ROOT/benches/include/ctrl.spice
.param vin_pk=0.4 tramp=1u trstn=1.15u

* supplies and references ramp together, each through 20 ohm and 2 nH
vdda na 0 pwl(0 0 {tramp} {vdd})
ra na nb 20
la nb vdda 2n
vddd nd 0 pwl(0 0 {tramp} {vddd})
rd nd ne 20
ld ne vddd 2n
vp np 0 pwl(0 0 {tramp} 1.3)
rp np mp 20
lp mp vrefp 2n
vn nn 0 pwl(0 0 {tramp} 0.5)
rn nn mn 20
ln mn vrefn 2n
vc nc 0 pwl(0 0 {tramp} 0.9)
rc nc mc 20
lc mc vcm 2n
vi ni 0 pwl(0 0 {tramp} 0.35)
ri ni mi 20
li mi vcmi 2n
ib vdda ibn pwl(0 0 {tramp} 20u)
rb ibn ibm 20
lb ibm ibias 2n

xclk clk 0 clock
xcoil inp inn ct coil
vct ctv 0 pwl(0 0 {tramp} 0.9)
rct ctv ctr 20
lct ctr ct 2n

* RST from the controller, which drives it from VDDD through the ramp and releases it
* on the fourth rising CLK edge after rst_n (1.525 us). rst_n starts high and falls at
* 1 ns, because Icarus sees no edge at time zero.
vrstn rstnv 0 pwl(0 {vddd} 1n {vddd} 1.5n 0 {trstn} 0 {trstn+0.5n} {vddd})
xctrl clk dout rstnv rst dout1 dout0 dvalid vddd 0 ctrl

xdut vdda vddd 0 clk inp inn vrefp vrefn vcm vcmi ibias rst dout tulbpsd
cdout dout 0 20f

.options klu
.tran 0.2n 6u 0 0.2n uic

.control
* With XSPICE devices in the deck ngspice cuts trtol to 1 for the whole circuit, which took
* 78% more iterations on 5 us of the modulator at tt. We keep its default of 7.
set xtrtol=7
save v(clk) v(rst) v(vddd) v(dout1) v(dout0) v(dvalid) v(dout) v(xdut.strobe) v(xdut.u1p) v(xdut.u1n) v(xdut.w2p) v(xdut.w2n)
+ v(xdut.xres1.vgp) v(xdut.xres1.vgn) v(xdut.xres2.vgp) v(xdut.xres2.vgn)
run
rusage everything
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata startup_wave.txt v(xdut.strobe) v(dout) v(xdut.u1p) v(xdut.u1n) v(xdut.w2p) v(xdut.w2n) v(xdut.xres1.vgp) v(xdut.xres1.vgn) v(xdut.xres2.vgp) v(xdut.xres2.vgn)
+ v(clk) v(rst) v(vddd) v(dout1) v(dout0) v(dvalid)
.endc
.end
