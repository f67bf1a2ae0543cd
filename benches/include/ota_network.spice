* integrating-phase networks around OTA1 and OTA2, switches frozen at their on or off gate levels
* VON is VDDA, VBOOT is VCM + VDDA (bootstrapped gate), VREF is the DAC level on the sampling bottom plates.
* Floating plates get 1 Gohm to their held level, standing in for the stored charge at DC only.

* on and off switches
.subckt fz_sn A B G VSS
xm A G B VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
.ends fz_sn
.subckt fz_sb A B G VSS
xm A G B VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
.ends fz_sb

* one side of one path: integrating pair between VG and OUT, with the crossed switches off
.subckt fz_ci VG VGX OUT OUTX VON VBOOT VCMI VCM VSS ci_l=17.3 ci_m=4
xsi VG L VON VSS fz_sn
xso R OUT VBOOT VSS fz_sb
xsix VGX L VSS VSS fz_sn
xsox R OUTX VSS VSS fz_sb
xsr L VCMI VSS VSS fz_sn
xci L R sky130_fd_pr__cap_mim_m3_1 W={ci_l} L={ci_l} MF={ci_m} m={ci_m}
.ends fz_ci

* one side of the idle path: pair held, all four connections off
.subckt fz_ci_idle VG VGX OUT OUTX VCMI VCM VSS ci_l=17.3 ci_m=4
xsi VG L VSS VSS fz_sn
xso R OUT VSS VSS fz_sb
xsix VGX L VSS VSS fz_sn
xsox R OUTX VSS VSS fz_sb
xci L R sky130_fd_pr__cap_mim_m3_1 W={ci_l} L={ci_l} MF={ci_m} m={ci_m}
rhl L VCMI 1g
rhr R VCM 1g
.ends fz_ci_idle

* one side of the idle path in RST: pair cleared to VCMI and VCM
.subckt fz_ci_rst VG VGX OUT OUTX VON VBOOT VCMI VCM VSS ci_l=17.3 ci_m=4
xsi VG L VSS VSS fz_sn
xso R OUT VSS VSS fz_sb
xsix VGX L VSS VSS fz_sn
xsox R OUTX VSS VSS fz_sb
xci L R sky130_fd_pr__cap_mim_m3_1 W={ci_l} L={ci_l} MF={ci_m} m={ci_m}
xrl L VCMI VON VSS fz_sn
xrr R VCM VBOOT VSS fz_sb
.ends fz_ci_rst

* res1 input side: Cs1 delivering from VREF, the other path's Cs1 sampling
.subckt fz_cs1 VG VON VREF VCMI VSS
xst VG T VON VSS fz_sn
xss T VCMI VSS VSS fz_sn
xcs T B sky130_fd_pr__cap_mim_m3_1 W=17.3 L=17.3 MF=1 m=1
xsb B VREF VON VSS fz_sn
xsti VG VCMI VSS VSS fz_sn
.ends fz_cs1

* res2 sampling of u1 on the OTA1 output: one Cs2 on, the other path's off
.subckt fz_load1 OUT VON VBOOT VCMI VCM VSS
xsa OUT B VBOOT VSS fz_sb
xcs T B sky130_fd_pr__cap_mim_m3_1 W=13.4 L=13.4 MF=1 m=1
xst T VCMI VON VSS fz_sn
cpb B VSS 40f
xsi OUT BI VSS VSS fz_sb
xci TI BI sky130_fd_pr__cap_mim_m3_1 W=13.4 L=13.4 MF=1 m=1
xsti TI VCMI VON VSS fz_sn
cpi BI VSS 40f
rhi BI VCM 1g
.ends fz_load1

* res2 input side: Cs2 returning to VCM, Cd2 delivering from VREF
.subckt fz_cs2 VG VON VBOOT VREF VCMI VCM VSS
xst VG T VON VSS fz_sn
xcs T B sky130_fd_pr__cap_mim_m3_1 W=13.4 L=13.4 MF=1 m=1
xsb B VCM VBOOT VSS fz_sb
xdt VG TD VON VSS fz_sn
xcd TD BD sky130_fd_pr__cap_mim_m3_1 W=10.95 L=10.95 MF=1 m=1
xdb BD VREF VON VSS fz_sn
xsti VG VCMI VSS VSS fz_sn
.ends fz_cs2

* OTA1 in res1, integrating phase (RST selects the idle path's state)
.subckt res1_frozen VGP VGN OUTP OUTN VREF VCMI VCM VON VBOOT VDDA VSS
xap VGN VGP OUTP OUTN VON VBOOT VCMI VCM VSS fz_ci
xan VGP VGN OUTN OUTP VON VBOOT VCMI VCM VSS fz_ci
xip VGN VGP OUTP OUTN VCMI VCM VSS fz_ci_idle
xin VGP VGN OUTN OUTP VCMI VCM VSS fz_ci_idle
xsp VGN VON VREF VCMI VSS fz_cs1
xsn VGP VON VREF VCMI VSS fz_cs1
xlp OUTP VON VBOOT VCMI VCM VSS fz_load1
xln OUTN VON VBOOT VCMI VCM VSS fz_load1
* estimated wire loads
cwgp VGP VSS 30f
cwgn VGN VSS 30f
cwop OUTP VSS 60f
cwon OUTN VSS 60f
.ends res1_frozen

.subckt res1_frozen_rst VGP VGN OUTP OUTN VREF VCMI VCM VON VBOOT VDDA VSS
xap VGN VGP OUTP OUTN VON VBOOT VCMI VCM VSS fz_ci
xan VGP VGN OUTN OUTP VON VBOOT VCMI VCM VSS fz_ci
xip VGN VGP OUTP OUTN VON VBOOT VCMI VCM VSS fz_ci_rst
xin VGP VGN OUTN OUTP VON VBOOT VCMI VCM VSS fz_ci_rst
xsp VGN VON VREF VCMI VSS fz_cs1
xsn VGP VON VREF VCMI VSS fz_cs1
xlp OUTP VON VBOOT VCMI VCM VSS fz_load1
xln OUTN VON VBOOT VCMI VCM VSS fz_load1
cwgp VGP VSS 30f
cwgn VGN VSS 30f
cwop OUTP VSS 60f
cwon OUTN VSS 60f
.ends res1_frozen_rst

* OTA2 in res2, integrating phase; load is the comparator input and its wires
.subckt res2_frozen VGP VGN OUTP OUTN VREF VCMI VCM VON VBOOT VDDA VSS
xap VGN VGP OUTP OUTN VON VBOOT VCMI VCM VSS fz_ci ci_l=17.3 ci_m=1
xan VGP VGN OUTN OUTP VON VBOOT VCMI VCM VSS fz_ci ci_l=17.3 ci_m=1
xip VGN VGP OUTP OUTN VCMI VCM VSS fz_ci_idle ci_l=17.3 ci_m=1
xin VGP VGN OUTN OUTP VCMI VCM VSS fz_ci_idle ci_l=17.3 ci_m=1
xsp VGN VON VBOOT VREF VCMI VCM VSS fz_cs2
xsn VGP VON VBOOT VREF VCMI VCM VSS fz_cs2
ccmp OUTP VSS 20f
ccmn OUTN VSS 20f
cwgp VGP VSS 30f
cwgn VGN VSS 30f
cwop OUTP VSS 50f
cwon OUTN VSS 50f
.ends res2_frozen
