* bench references: VREFP, VREFN, VCM, VCMI and IBIAS, each through 20 ohm and 2 nH
.param vrefp=1.3 vrefn=0.5 vcm=0.9 vcmi=0.35 ibias=20u
.subckt refs VREFP VREFN VCM VCMI IBIAS VDDA VSS
vp np VSS {vrefp}
rp np mp 20
lp mp VREFP 2n
vn nn VSS {vrefn}
rn nn mn 20
ln mn VREFN 2n
vc nc VSS {vcm}
rc nc mc 20
lc mc VCM 2n
vi ni VSS {vcmi}
ri ni mi 20
li mi VCMI 2n
* bias current into the IBIAS pin from a source on VDDA
ib VDDA nb {ibias}
rb nb mb 20
lb mb IBIAS 2n
.ends refs
