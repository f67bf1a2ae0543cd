model res2_settling: the whole macro with a -6 dBFS carrier, res2's output read phase by phase
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/res2.spice
.include $ROOT/benches/include/supplies.spice
.include $ROOT/benches/include/refs.spice
.include $ROOT/benches/include/clock.spice

* The macro's own body is copied from spice/tulbpsd.spice when the deck is written, because
* that file includes the schematic res1, which would clash with the extracted one above.
$MACRO

xsup vdda vddd 0 supplies
xref vrefp vrefn vcm vcmi ibias vdda 0 refs

* clock held at its mean through the operating point, as in the clkgen bench
xclk clk cref clock
vcref cref 0 pwl(0 {vddd/2} 20n {vddd/2} 21n 0)

* -6 dBFS carrier near 5 MHz around VCM, each side through 50 ohm
vinp inpv 0 sin(0.9 0.2 $FREQ)
vinn innv 0 sin(0.9 -0.2 $FREQ)
rinp inpv inp 50
rinn innv inn 50

* RST released at 425 ns, as the controller releases it in the modulator bench
vrst rstv 0 pwl(0 {vddd} 425n {vddd} 425.5n 0)
rrst rstv rst 50

xdut vdda vddd 0 clk inp inn vrefp vrefn vcm vcmi ibias rst dout tulbpsd
cdout dout 0 20f

.options klu
.tran 0.2n $STOP 0 0.2n

.control
set num_threads=1
save v(xdut.p1) v(xdut.p2) v(xdut.p1a) v(xdut.p2a) v(xdut.w2p) v(xdut.w2n) v(vcm)
run
rusage everything
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata res2_settling.txt v(xdut.p1) v(xdut.p2) v(xdut.p1a) v(xdut.p2a) v(xdut.w2p) v(xdut.w2n) v(vcm)
.endc
.end
