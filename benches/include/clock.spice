* bench clock: 10 MHz, rail to rail on {vddd}, from 50 ohm with {tedge} edges
.param tedge=0.5n tclk=100n
.subckt clock CLK VSS
vclk nc VSS pulse(0 {vddd} {tclk/4} {tedge} {tedge} {tclk/2-tedge} {tclk})
rs nc CLK 50
.ends clock
