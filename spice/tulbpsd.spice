* tulbpsd: double-sampled fourth-order bandpass sigma-delta modulator
.include $ROOT/spice/res1.spice
.include $ROOT/spice/res2.spice

.subckt tulbpsd VDDA VDDD VSS CLK INP INN VREFP VREFN VCM VCMI IBIAS RST DOUT
xbias IBIAS IB1 IB2 VDDA VSS bias

xclk CLK RST P1 P1B P2 P2B P1A P2A P1S P1X P2S P2X P1AS P1AX P2AS P2AX
+ STROBE RSTA RSTB VDDD VSS clkgen

xres1 INP INN U1P U1N VREFP VREFN VCM VCMI IB1
+ P1 P1B P2 P2B P1A P2A P1S P1X P2S P2X P1AS P1AX P2AS P2AX
+ R1A_P R1A_N R1B_P R1B_N RSTA RSTB VDDA VSS res1
xres2 U1P U1N W2P W2N VREFP VREFN VCM VCMI IB2
+ P1 P1B P2 P2B P1A P2A P1S P1X P2S P2X P1AS P1AX P2AS P2AX
+ R2A_P R2A_N R2B_P R2B_N RSTA RSTB VDDA VSS res2

xcmp W2P W2N STROBE DOUT DB VDDD VSS comparator
xdac DOUT DB P1A P2A R1A_P R1A_N R1B_P R1B_N R2A_P R2A_N R2B_P R2B_N
+ VDDD VSS dacdrv

xdecap VDDA VDDD VREFP VREFN VCM VCMI VSS decap

* estimated wire loads on the long phase lines
cwp1 P1 VSS 80f
cwp2 P2 VSS 80f
cwp1a P1A VSS 60f
cwp2a P2A VSS 60f
cwstb STROBE VSS 20f
cwu1p U1P VSS 40f
cwu1n U1N VSS 40f
cww2p W2P VSS 30f
cww2n W2N VSS 30f
.ends tulbpsd
