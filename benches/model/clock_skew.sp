model clock_skew: clkgen P1A and P2A falling edges at 50% CLK duty with 1 ns edges
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/include/supplies.spice
.include $ROOT/benches/include/clock.spice

xsc vdda_c vddc 0 supplies

* clock held at its mean through the operating point, so the coupling cap starts near its final charge
.param tedge=1n
xclk clk cref clock
vcref cref 0 pwl(0 {vddd/2} 20n {vddd/2} 21n 0)
vrst rstv 0 pwl(0 {vddd} 400n {vddd} 401n 0)
rrst rstv rst 1k

xcg clk rst p1 p1b p2 p2b p1a p2a p1s p1x p2s p2x p1as p1ax p2as p2ax strobe rsta rstb vddc 0 clkgen

* loads as in the clkgen bench
cp1 p1 0 170f
cp2 p2 0 170f
cp1a p1a 0 90f
cp2a p2a 0 90f
cp1s p1s 0 80f
cp1x p1x 0 80f
cp2s p2s 0 80f
cp2x p2x 0 80f
cp1as p1as 0 65f
cp1ax p1ax 0 65f
cp2as p2as 0 65f
cp2ax p2ax 0 65f
cp1b p1b 0 75f
cp2b p2b 0 75f
cst strobe 0 60f
crsta rsta 0 115f
crstb rstb 0 115f

.options reltol=1e-4
.tran 0.1n 1.15u

.control
set num_threads=1
save v(vddc) v(p1a) v(p2a)
run
rusage time
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata clock_skew.txt v(vddc) v(p1a) v(p2a)
.endc
.end
