* tulbpsd_ctrl at the macro's edge, simulated in Icarus through d_cosim
.subckt ctrl CLK DOUT RSTN RST DOUT1 DOUT0 DVALID VDDD VSS
* en is read from VDDD, so the controller starts once the supply is up
ain [CLK DOUT RSTN VDDD] [dclk dbit drstn den] ctrl_in
artl [dclk drstn den dbit] [drst dq1 dq0 dval] ctrl_rtl
arst [drst] [rsti] ctrl_out
aobs [dq1 dq0 dval] [DOUT1 DOUT0 DVALID] ctrl_out

* RST driver on VDDD, so that RST follows the supply while it ramps
xn1 rstb rsti VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp1 rstb rsti VDDD VDDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2 rsto rstb VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 rsto rstb VDDD VDDD sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
rrst rsto RST 50

* receivers at half of {vddd} after 0.1 ns, outputs 0.4 ns after the clock
.model ctrl_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=0.1n fall_delay=0.1n
.model ctrl_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/tulbpsd_ctrl.vvp"] delay=0.4n
.model ctrl_out dac_bridge out_low=0 out_high={vddd} t_rise=0.5n t_fall=0.5n
.ends ctrl
