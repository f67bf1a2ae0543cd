tulbpsd CPU probe: the whole macro for 1 us
.include $ROOT/spice/tulbpsd.spice
.include $ROOT/benches/include/supplies.spice
.include $ROOT/benches/include/refs.spice
.include $ROOT/benches/include/clock.spice
.include $ROOT/benches/include/coil.spice
.param vin_pk=0.4

xsup vdda vddd 0 supplies
xref vrefp vrefn vcm vcmi ibias vdda 0 refs
xclk clk 0 clock

* coil centre tap from its own VCM source
xcoil inp inn ct coil
vct ctv 0 0.9
rct ctv ctr 20
lct ctr ct 2n

* reset held for four cycles
vrst rstv 0 pwl(0 {vddd} 400n {vddd} 400.5n 0)
rrst rstv rst 50

xdut vdda vddd 0 clk inp inn vrefp vrefn vcm vcmi ibias rst dout tulbpsd
cdout dout 0 20f

.tran 0.2n 1u 0 0.2n

.control
save v(dout) v(xdut.strobe) v(xdut.u1p) v(xdut.u1n) v(xdut.w2p) v(xdut.w2n)
run
rusage everything
meas tran u1cm avg v(xdut.u1p) from=0.8u to=1u
echo "u1_cm_v = $&u1cm"
.endc
.end
