* bench clock: 10 MHz, rail to rail on {vddd}, from 50 ohm with {tedge} edges;
* tduty lengthens the high time
.param tedge=0.5n tclk=100n tduty=0
.subckt clock CLK VSS
vclk nc VSS pulse(0 {vddd} {tclk/4} {tedge} {tedge} {tclk/2-tedge+tduty} {tclk})
rs nc CLK 50
.ends clock
