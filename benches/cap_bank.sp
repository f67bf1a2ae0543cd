tulbpsd cap_bank: one Cs1 and one Ci1 bank of cap_mim_m3_1 units as res1_path writes them
* The 20-unit bank is also written without mult, as it was before, to show
* that its one shared draw then has a single unit's sigma.
xcs1 a 0 sky130_fd_pr__cap_mim_m3_1 W=7.6 L=7.6 mult=5 m=5
xci1 b 0 sky130_fd_pr__cap_mim_m3_1 W=7.6 L=7.6 mult=20 m=20
xold c 0 sky130_fd_pr__cap_mim_m3_1 W=7.6 L=7.6 m=20
va a 0 dc 0 ac 1
vb b 0 dc 0 ac 1
vc c 0 dc 0 ac 1

.control
ac lin 1 1meg 1meg
let cs1 = -imag(i(va))/(2*pi*1meg)*1e15
let ci1 = -imag(i(vb))/(2*pi*1meg)*1e15
let old = -imag(i(vc))/(2*pi*1meg)*1e15
echo "cs1_ff = $&cs1"
echo "ci1_ff = $&ci1"
echo "ci1_without_mult_ff = $&old"
.endc
.end
