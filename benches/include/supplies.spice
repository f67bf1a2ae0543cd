* bench supplies: VDDA and VDDD at {vdd} and {vddd}, each through 20 ohm and 2 nH
.subckt supplies VDDA VDDD VSS
vdda na VSS {vdd}
ra na nb 20
la nb VDDA 2n
vddd nd VSS {vddd}
rd nd ne 20
ld ne VDDD 2n
.ends supplies
