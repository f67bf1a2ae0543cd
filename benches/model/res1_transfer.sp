model res1_transfer: extracted res1 with clkgen and dacdrv, stepped input, pseudo-random decisions
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/include/supplies.spice
.include $ROOT/benches/include/refs.spice
.include $ROOT/benches/include/clock.spice

xsup vdda vddd 0 supplies
xref vrefp vrefn vcm vcmi ibias vdda 0 refs
xbias ibias ib1 ib2 vdda 0 bias
* IB2 has no OTA2 to feed here
rib2 ib2 vdda 10k

* clock held at its mean through the operating point, as in the clkgen bench
xclk clk cref clock
vcref cref 0 pwl(0 {vddd/2} 20n {vddd/2} 21n 0)
xgen clk rst p1 p1b p2 p2b p1a p2a p1s p1x p2s p2x p1as p1ax p2as p2ax
+ strobe rsta rstb vddd 0 clkgen
xdac d db p1a p2a r1a_p r1a_n r1b_p r1b_n r2a_p r2a_n r2b_p r2b_n vddd 0 dacdrv

* The input steps between five levels in the middle of each phase, and the decisions change
* 1.5 ns after a CLK edge as the comparator's would. Both sequences are made by model/blocks.py
* (transfer_pattern) when the deck is written. RST is released at $RELEASE, in P2.
vinp inpv 0 pwl($INPUT_P)
vinn innv 0 pwl($INPUT_N)
rinp inpv inp 50
rinn innv inn 50
vrst rstv 0 pwl(0 {vddd} $RELEASE {vddd} $RELEASE_END 0)
rrst rstv rst 50
vd dv 0 pwl($DECISION_D)
vdb dbv 0 pwl($DECISION_DB)
rd dv d 1k
rdb dbv db 1k
cd d 0 20f
cdb db 0 20f

xres1 inp inn u1p u1n vrefp vrefn vcm vcmi ib1
+ p1 p1b p2 p2b p1a p2a p1s p1x p2s p2x p1as p1ax p2as p2ax
+ r1a_p r1a_n r1b_p r1b_n rsta rstb vdda 0 res1

* The CMFB capacitors and the virtual grounds float in the operating point, so the output
* common mode starts near 0 V and takes 0.8 us of pumping at ss_cold to recover. Ideal
* switches hold CMC at the replica level VB, the virtual grounds at VCMI and the outputs at
* VCM for the first 10 ns, then open.
.model swinit sw vt=0.5 vh=0 ron=1 roff=1e12
vinit ninit 0 pwl(0 1 10n 1 10.5n 0)
si1 xres1.cmc xres1.xota_vb ninit 0 swinit
si2 xres1.vgp vcmi ninit 0 swinit
si3 xres1.vgn vcmi ninit 0 swinit
si4 u1p vcm ninit 0 swinit
si5 u1n vcm ninit 0 swinit

* res2's input: each path's Cs2 (3 units) on u1 while it samples, its bottom plate at VCM
* while it delivers, so every phase starts by recharging an empty Cs2
.model swload sw vt={vddd/2} vh=0 ron=90 roff=1e12
sap u1p lap p2 0 swload
san u1n lan p2 0 swload
sbp u1p lbp p1 0 swload
sbn u1n lbn p1 0 swload
sap0 vcm lap p1 0 swload
san0 vcm lan p1 0 swload
sbp0 vcm lbp p2 0 swload
sbn0 vcm lbn p2 0 swload
xcap lap vcmi sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6 mult=3 m=3
xcan lan vcmi sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6 mult=3 m=3
xcbp lbp vcmi sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6 mult=3 m=3
xcbn lbn vcmi sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6 mult=3 m=3
cwu1p u1p 0 40f
cwu1n u1n 0 40f

.options klu
.tran 0.2n $STOP 0 0.2n

.control
set num_threads=1
save v(p1) v(p2) v(p1a) v(p2a) v(rsta) v(rstb) v(r1a_p) v(r1a_n) v(r1b_p) v(r1b_n) v(inp) v(inn) v(u1p) v(u1n)
run
rusage time traniter
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata res1_transfer.txt v(p1) v(p2) v(p1a) v(p2a) v(rsta) v(rstb) v(r1a_p) v(r1a_n) v(r1b_p) v(r1b_n) v(inp) v(inn) v(u1p) v(u1n)
.endc
.end
