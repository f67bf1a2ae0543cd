model clock_skew: the clkgen bench's circuit at one CLK edge time, P1A and P2A written for the spacing
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/include/supplies.spice
.include $ROOT/benches/include/clock.spice
.param tedge=$EDGE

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

* each output loaded with what the macro puts on it: res1 from the netlist given, res2 over
* its schematic cells, the top level's wire estimates (model/blocks.py writes the lines)
$PHASE_LOADS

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


.control
set num_threads=1
save v(vddc) v(p1a) v(p2a)
tran 0.1n 1.15u
rusage everything
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata clock_skew.txt v(vddc) v(p1a) v(p2a)
.endc
.end
