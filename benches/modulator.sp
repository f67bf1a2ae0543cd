tulbpsd modulator: -6 dBFS carrier at 5 MHz, 256 settled decisions
.include $ROOT/spice/tulbpsd.spice
.include $ROOT/benches/include/supplies.spice
.include $ROOT/benches/include/refs.spice
.include $ROOT/benches/include/clock.spice
.include $ROOT/benches/include/coil.spice
.include $ROOT/benches/include/ctrl.spice
.param vin_pk=0.4

xsup vdda vddd 0 supplies
xref vrefp vrefn vcm vcmi ibias vdda 0 refs
xclk clk 0 clock

* coil centre tap from its own VCM source
xcoil inp inn ct coil
vct ctv 0 0.9
rct ctv ctr 20
lct ctr ct 2n

* RST from the controller, released on the fourth rising CLK edge after rst_n (425 ns).
* rst_n starts high and falls at 1 ns, because Icarus sees no edge at time zero and
* would leave RST low until the first CLK edge.
vrstn rstnv 0 pwl(0 {vddd} 1n {vddd} 1.5n 0 110n 0 110.5n {vddd})
xctrl clk dout rstnv rst dout1 dout0 dvalid vddd 0 ctrl

xdut vdda vddd 0 clk inp inn vrefp vrefn vcm vcmi ibias rst dout tulbpsd
cdout dout 0 20f

* KLU: 23% less CPU than the default solver on this deck, same figures.
* 0.3 ns steps: at tt the tone error read -0.1175, -0.1172 and -0.1162 dB with 0.2, 0.25 and
* 0.3 ns steps, and 0.3 ns takes 17% fewer iterations (design notes, simulation cost)
.options klu
.tran 0.3n 16.6u 0 0.3n

.control
* With XSPICE devices in the deck ngspice cuts trtol to 1 for the whole circuit, which took
* 78% more iterations on 5 us of the modulator at tt. We keep its default of 7.
set xtrtol=7
save v(clk) v(rst) v(dout1) v(dout0) v(dvalid) v(dout) v(xdut.strobe) v(inp) v(inn) v(xdut.u1p) v(xdut.u1n) v(xdut.w2p) v(xdut.w2n)
+ v(xdut.p1a) v(xdut.p2a)
+ v(vdda) v(vddd) v(vrefp) v(vrefn) v(vcm) v(vcmi) v(ibias)
+ i(v.xsup.vdda) i(v.xsup.vddd) i(v.xref.vp) i(v.xref.vn) i(v.xref.vc) i(v.xref.vi)
run
rusage everything

* power into every supply and reference pin, settled part of the run
let pin = -v(vdda)*i(v.xsup.vdda) - v(vddd)*i(v.xsup.vddd) - v(vrefp)*i(v.xref.vp) - v(vrefn)*i(v.xref.vn) - v(vcm)*i(v.xref.vc) - v(vcmi)*i(v.xref.vi) + v(ibias)*20e-6
meas tran pavg avg pin from=4u to=16.4u
if pavg > 0
  let power_mw = pavg*1e3
  echo "power_mw = $&power_mw"
end
let ivdda = -i(v.xsup.vdda)
let ivddd = -i(v.xsup.vddd)
meas tran idda avg ivdda from=4u to=16.4u
meas tran iddd avg ivddd from=4u to=16.4u

set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata modulator_wave.txt v(xdut.strobe) v(dout) v(inp) v(inn) v(xdut.u1p) v(xdut.u1n) v(xdut.w2p) v(xdut.w2n)
+ v(clk) v(rst) v(dout1) v(dout0) v(dvalid) v(vrefp) v(vrefn) v(xdut.p1a) v(xdut.p2a)
.endc
.end
