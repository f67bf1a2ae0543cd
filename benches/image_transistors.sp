tulbpsd image on transistors: -6 dBFS carrier at 5.01953125 MHz, 2048 settled decisions
.include $ROOT/spice/tulbpsd.spice
.include $ROOT/benches/include/supplies.spice
.include $ROOT/benches/include/refs.spice
.include $ROOT/benches/include/clock.spice
.include $ROOT/benches/include/coil.spice
.include $ROOT/benches/include/ctrl.spice
* bin 514 of 2048 decisions, its image at 4.98046875 MHz in bin 510; the tank stays at 5 MHz
.param vin_pk=0.4 coil_drive_f=5.01953125e6

xsup vdda vddd 0 supplies
xref vrefp vrefn vcm vcmi ibias vdda 0 refs
xclk clk 0 clock

* coil centre tap from its own VCM source
xcoil inp inn ct coil
vct ctv 0 0.9
rct ctv ctr 20
lct ctr ct 2n

* RST from the controller, released on the fourth rising CLK edge after rst_n (425 ns),
* as in the modulator bench
vrstn rstnv 0 pwl(0 {vddd} 1n {vddd} 1.5n 0 110n 0 110.5n {vddd})
xctrl clk dout rstnv rst dout1 dout0 dvalid vddd 0 ctrl

xdut vdda vddd 0 clk inp inn vrefp vrefn vcm vcmi ibias rst dout tulbpsd
cdout dout 0 20f

* dvalid rises at 3.625 us and the 1024th pair is read at 105.95 us
.options klu
.tran 0.3n 106.2u 0 0.3n

.control
set xtrtol=7
save v(clk) v(rst) v(dout1) v(dout0) v(dvalid) v(dout) v(xdut.strobe) v(inp) v(inn)
+ v(xdut.p1a) v(xdut.p2a) v(vrefp) v(vrefn)
run
rusage everything

set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata image_wave.txt v(xdut.strobe) v(dout) v(inp) v(inn) v(clk) v(rst) v(dout1) v(dout0)
+ v(dvalid) v(vrefp) v(vrefn) v(xdut.p1a) v(xdut.p2a)
.endc
.end
