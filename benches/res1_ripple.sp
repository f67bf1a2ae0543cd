res1_ripple: 5 MHz VDDA ripple to the OTA1 outputs, res1 alone held in P1 with res2's input as its load
.include $ROOT/spice/res1.spice
.include $ROOT/benches/include/supplies.spice
.include $ROOT/benches/include/refs.spice
.include $ROOT/benches/include/coil.spice
.include $ROOT/benches/include/keepers.spice
.include $ROOT/benches/include/phases_p1.spice
.include $ROOT/benches/include/res1_held.spice

* OTA1 bias as the bias cell's IB1 output sinks it (supply_ripple, tt, schematic:
* 9.11 uA); each corner of the analog configuration sets its own value
.param ib_res1=9.11u

xsup vbench vddd 0 supplies
vrip vbench vdda dc 0 ac 1

* the references' own bias current has no cell to feed here, so it goes to VSS
xref vrefp vrefn vcm vcmi 0 vdda 0 refs

lib ib1 mib 2n
rib mib nib 20
iib nib 0 {ib_res1}

* coil centre tap from its own VCM source
xcoil inp inn ct coil
vct ctv 0 {vcm}
rct ctv ctr 20
lct ctr ct 2n

xph p1 p1b p2 p2b p1a p2a p1s p1x p2s p2x p1as p1ax p2as p2ax
+ dap dan dbp dbn rsta rstb phases_p1

xres1 inp inn u1p u1n vrefp vrefn vcm vcmi ib1
+ p1 p1b p2 p2b p1a p2a p1s p1x p2s p2x p1as p1ax p2as p2ax
+ dap dan dbp dbn rsta rstb vdda 0 res1

* res2's input as it stands in P1, from its switches' own devices. Path B samples u1
* on Cs2 (3 units): the bottom plate through the input switch (main device and the
* device to its bootstrap capacitor), whose gate is bootstrapped and so follows u1;
* the top plate to VCMI. Off and only touching these nets: path A's input switch
* (far side held at VCM), path B's bottom-plate switch to VCM, and the top plate's
* switch to res2's virtual ground (which sits at VCMI).
bgp l2gp 0 v = v(u1p) + {vdd}
bgn l2gn 0 v = v(u1n) + {vdd}
xl0p u1p l2gp l2bp 0 sky130_fd_pr__nfet_01v8_lvt l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xl0n u1n l2gn l2bn 0 sky130_fd_pr__nfet_01v8_lvt l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xl1p u1p l2gp l2cp 0 sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl1n u1n l2gn l2cn 0 sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcsp l2tp l2bp sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6 mult=3 m=3
xcsn l2tn l2bn sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6 mult=3 m=3
xl2p l2tp p1a vcmi 0 sky130_fd_pr__nfet_01v8 l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl2n l2tn p1a vcmi 0 sky130_fd_pr__nfet_01v8 l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl4p l2tp 0 vcmi 0 sky130_fd_pr__nfet_01v8 l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl4n l2tn 0 vcmi 0 sky130_fd_pr__nfet_01v8 l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl18p vcm 0 l2bp 0 sky130_fd_pr__nfet_01v8_lvt l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xl18n vcm 0 l2bn 0 sky130_fd_pr__nfet_01v8_lvt l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xlap u1p 0 vcm 0 sky130_fd_pr__nfet_01v8_lvt l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xlan u1n 0 vcm 0 sky130_fd_pr__nfet_01v8_lvt l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xlbp u1p 0 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlbn u1n 0 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* top-level wires
cwu1p u1p 0 40f
cwu1n u1n 0 40f

.control
op

* operating-point check: virtual grounds, output common mode, bootstrapped gates
let vg = vector(2)
let vg[0] = v(xres1.vgp)
let vg[1] = v(xres1.vgn)
let vg_err = 1e3*vecmax(abs(vg - v(vcmi)))
let ocm = 0.5*(v(u1p) + v(u1n))
let ocm_err = 1e3*abs(ocm - v(vcm))
let gate = vector(4)
let gate[0] = v(g1)
let gate[1] = v(g2)
let gate[2] = v(g3)
let gate[3] = v(g4)
let boot = vecmin(gate) - v(vdda)
let out_dm = v(u1p) - v(u1n)
echo "op_vg_err_mv = $&vg_err"
echo "op_ocm_err_mv = $&ocm_err"
echo "op_boot_min_v = $&boot"
echo "out_cm_v = $&ocm"
echo "out_dm_v = $&out_dm"
let op_ok = (vg_err lt 20) and (ocm_err lt 50) and (boot gt 0.5)
set op_ok = $&op_ok
echo "op_ok = $op_ok"

* rejection and common-mode gain at 5 MHz against the ripple at the VDDA pin, voided
* unless the check passed
ac lin 1 5meg 5meg
let ripple = abs(v(vdda))
let dm1 = abs(v(u1p) - v(u1n))/ripple
let cm1 = abs(0.5*(v(u1p) + v(u1n)))/ripple
let rej = -20*log10(dm1)
let cm1_db = 20*log10(cm1)
if $op_ok
  echo "rejection_db = $&rej"
  echo "cm_gain_ota1_db = $&cm1_db"
end
rusage everything
.endc
.end
