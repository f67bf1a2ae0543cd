# tulbpsd datasheet

tulbpsd is a hard macro on SKY130 that digitizes the 5 MHz carrier of an inductive position
sensor's coil directly. It is a double-sampled, fourth-order switched-capacitor bandpass
sigma-delta modulator: a 10 MHz clock gives one decision every half period (fs = 20 MS/s), the
noise notch sits at fs/4 = 5 MHz, and the band of interest is 5 MHz +- 50 kHz (oversampling
ratio 100). The output is a one-bit stream, which the controller tulbpsd_ctrl pairs into two
bits on each rising clock edge.

## Design

Two double-delay resonators in a cascade with distributed feedback (CIFB) set the loop:

    u1[n] = -u1[n-2] + k1 (x[n-1] - v[n-3])
    w2[n] = -w2[n-2] + c1 u1[n-1] + a2 v[n-2]
    v[n]  = sign(w2[n])

with k1 = 0.25, c1 = 0.6 and a2 = 0.4, chosen from an amplitude sweep of the loop. Each
resonator has one OTA and two capacitor paths. Path A uses the OTA in phase P1 and path B in P2.
While one path delivers its charge, the other holds its state on its integrating pair and samples
the next input. Each time a path gets the OTA back, its integrating pair is reconnected with its
sides exchanged. That exchange is the -1 of 1/(1 + z^-2), so the poles sit at z = +-j whatever
the capacitor ratios are.

In res1 the coil input and the DAC share the sampling capacitor Cs1: its bottom plate takes the
coil while sampling and VREFP or VREFN while delivering. A mismatch between the two paths then
multiplies x - v, which the loop keeps small in band, so capacitor mismatch alone gives an image
near -88 dBc. What is left is the sampling skew between the paths and a difference between the
paths in the charge that couples into each use from the decisions and the input around it
(0.002 to 0.010% of a DAC step at 5 MHz in the drawn res1, inside the transfer fit's own
scatter), so the clock's skew and the capacitor mismatch set most of the model's image below.

| block | contents |
|---|---|
| res1 | two-stage Miller OTA with switched-capacitor CMFB, whose pull-ups are mirrors of VDDA-referenced diodes driven across from the other side's first stage, Cs1 = 0.6 pF and Ci1 = 2.4 pF a side a path (5 and 20 units of cap_mim_m3_1), bootstrapped switches; drawn, with a common-centroid bank a path |
| res2 | the same OTA, Cs2 3 units, Cd2 2 units, Ci2 5 units a side a path |
| comparator | StrongARM latch with a NOR SR latch, strobed at the advanced falling edge of each phase; drawn |
| dacdrv | decision pipeline: v[n-2] to Cd2 and v[n-3] to Cs1, each known a phase ahead |
| clkgen | AC-coupled receiver biased from a matched replica inverter, divide by two, non-overlapping phases, advanced phases and strobe |
| bias, decap | IBIAS mirrors; MOS decoupling on every reference and supply |

## What changed from the published design

The architecture comes from the thesis "A Low-Power Eighth-Order Bandpass Sigma-Delta
Modulator" (King Mongkut's Institute of Technology Ladkrabang, 2006): integrating two-path
resonators (section 4.1), a class-AB amplifier with switched-capacitor CMFB (section 4.2), a
dynamic latch comparator (section 4.3) and a clock generator with a divider (sections 4.6 and
5.1.5). We changed the following for SKY130 and this application.

| change | reason |
|---|---|
| order four instead of eight | a 100 kHz band at OSR 100 needs 70 dB, which two resonators give with margin; each extra resonator costs an OTA and its power |
| cap_mim_m3_1 units | the kit's matched capacitor; each bank is written with mult equal to its unit count, so that its mismatch draw has the bank's sigma |
| common-mode levels set by switch headroom (VCMI 0.35 V, VCM 0.9 V) | at ss_cold (1.62 V, -40 C) no transmission gate has overdrive near mid-supply, so the OTA input sits low, where an NMOS switch has 0.4 V of overdrive, and the LVT PMOS input pair keeps its tail in saturation |
| bootstrapped NMOS on every swinging node | the same headroom limit; the gate-source voltage is held at the supply, which keeps the on-resistance within 1.1 times from 0.4 to 1.4 V |
| decision pipeline (v[n-2] to Cd2, v[n-3] to Cs1) | with every DAC one phase after its decision the loop can't be stable; the extra delays are even in the prototype's z^-2 |
| shared input and DAC capacitor in res1 | the capacitor part of the image falls from about -48 dBc to below -75 dBc at the same mismatch |
| AC-coupled, self-biased clock receiver | a fixed threshold turns CLK's edge time into sampling skew (118 ps at ss_cold for 1 ns edges) |
| references and bias from outside | the sensor chip owns them; the macro decouples them |

## Pins

| pin | direction | level | function |
|---|---|---|---|
| VDDA | supply | 1.62 to 1.98 V | OTAs, CMFB, switch bootstraps |
| VDDD | supply | equal to VDDA | clock generator, comparator, decision pipeline |
| VSS | ground | 0 V | the only ground |
| CLK | input | 0 to VDDD, 10 MHz | sampling clock, AC-coupled inside |
| INP, INN | input | VCM +- 0.4 V at -6 dBFS | coil, 0.8 V differential peak at full scale |
| VREFP, VREFN | input | 1.30 V, 0.50 V | DAC references |
| VCM | input | 0.90 V | coil, OTA output and CMFB common mode |
| VCMI | input | 0.35 V | OTA input and sampling top-plate level |
| IBIAS | input | 20 uA into the pin | bias for both OTAs |
| RST | input | active high | clears every integrating pair; from tulbpsd_ctrl |
| DOUT | output | 0 to VDDD | one decision every 50 ns, changing 0.6 ns (ff_hot) to 3.0 ns (ss_cold) after each CLK edge in the modulator runs, and earlier than 0.6 ns at ff, 1.98 V and -40 C, a faster corner than ff_hot that they do not run |

tulbpsd_ctrl sits in the digital domain beside the macro, on sky130_fd_sc_hd cells.

| port | direction | function |
|---|---|---|
| clk | input | CLK |
| rst_n | input | asynchronous reset, active low, released through a two-stage synchroniser |
| en | input | run enable, through the same synchroniser; low restarts the sequence |
| bit_i | input | DOUT |
| res_rst_o | output | to RST: high while rst_n is low and for 4 CLK cycles after it rises |
| dvalid_o | output | rises 36 CLK cycles after rst_n rises (4 of reset, 32 to settle) |
| dout_o[1:0] | output | the two decisions of the last CLK period on each rising edge; dout_o[1] is the earlier one |

DOUT is captured on both CLK edges, half a period after each decision. Swapping the two bits of
dout_o mirrors the spectrum about fs/4 while every amplitude figure still reads correctly, so the
pair order is checked by the logic testbench with an asymmetric sequence.

## Operating conditions

| condition | range |
|---|---|
| VDDA, VDDD | 1.62 to 1.98 V |
| temperature | -40 to 85 C |
| CLK | 10 MHz, edges 0.5 to 2 ns |
| CLK duty | 50% +- 0.05% (see below) |
| input | up to -1 dBFS around VCM on the model (0 dBFS, 0.8 V differential peak, overloads it at 55 to 59 dB SNDR). The whole macro on transistors is run at -6 dBFS through the coil model only, so -1 dBFS is not assured there. In a run outside the project's benches, -1 dBFS from a low-impedance source overloaded the loop at tt |

The two paths sample on opposite CLK edges, so any error in CLK's duty cycle shifts path B's
sampling instant against path A's one for one: 0.1% of duty (100 ps of high time) moves the P1A
to P2A spacing by 98 ps at every corner (clkgen bench). A skew dt gives an image of pi f dt
against the carrier, which the loop does not suppress. The skew's image adds to the paths' own
(-74.2 dBc at ss_cold with the clock's own worst skew), so on the model a duty error of 0.05%
keeps the image under -60 dBc at every corner (-60.2 dBc at ss_cold) and 0.1% does not
(-55.0 dBc, `make sweep-image`). The image against duty error is plotted below.

## Results

Every figure below comes from the clean-clone CI run of 2026-12-21 on commit cb3239c, except the
curves, which `make sweep-sndr` and `make sweep-image` made with the same model bench, the supply
rejection at ss_cold and ff_hot, which `signoff sim` gave on the same commit, and the image and the
in-band noise and spurs on transistors, which come from the records of `make image-transistors`
(2026-12-21). The column "from" says what each figure was computed on. "Model" is the real-number
model with that corner's block parameters, whose block runs simulate res1 and the comparator from
their extracted layouts. "Extracted" means the whole macro on transistors with res1 and the
comparator extracted and every other cell from its schematic.

| figure | limit | tt | ss_cold | ff_hot | from |
|---|---|---|---|---|---|
| peak SNDR, 5 MHz +- 50 kHz, matched paths | at least 70 dB | 79.1 dB | 81.3 dB | 79.3 dB | model |
| amplitude at peak SNDR | | -1 dBFS | -1 dBFS | -1 dBFS | model |
| SNDR there, lowest of 16 carrier start phases | | 77.7 dB | 78.4 dB | 76.3 dB | model |
| in-band noise and spurs against a -6 dBFS tone, nominal devices, 2048 decisions | | -63.0 dB | -65.4 dB | -61.3 dB | extracted |
| image, res1's path terms, three-sigma capacitor mismatch, clock skew | at most -60 dBc | -82.2 dBc | -74.2 dBc | -83.5 dBc | model |
| image, nominal devices, 2048 decisions | | -73.6 dBc | -76.9 dBc | -68.0 dBc | extracted |
| the model's image on the same records | | -93.5 dBc | -84.0 dBc | -71.4 dBc | model |
| largest u1, w2 at -3 dBFS, 16 start phases | at most 0.8 V | 0.64 V, 0.59 V | 0.65 V, 0.59 V | 0.64 V, 0.57 V | model |
| OTA output range, differential, gain halved | | 1.22 V | 1.04 V | 1.26 V | schematic OTA |
| in-band thermal noise (estimate from res1 .noise) | | -83.9 dBFS | -86.1 dBFS | -82.2 dBFS | extracted res1 |
| 5 MHz tone of 256 decisions at -6 dBFS against the input | within 1 dB | -0.01 dB | +0.00 dB | -0.03 dB | extracted |
| model minus transistors, same record | within 0.5 dB | -0.00 dB | -0.00 dB | +0.01 dB | model and extracted |
| power, every supply and reference pin | at most 6 mW at tt | 2.83 mW | 2.12 mW | 3.67 mW | extracted |
| largest u1, w2 at -6 dBFS | | 0.43 V, 0.41 V | 0.46 V, 0.42 V | 0.46 V, 0.42 V | extracted |
| start-up from empty capacitors | at most 5 us | 1.78 us | 1.78 us | 1.78 us | extracted |
| 0.4 V step to 0.1% | at most 40 ns | | 30.7 ns | | extracted res1 |
| 1.4 V path-exchange jump to 0.1% | | | 35.2 ns | | extracted res1 |
| 5 MHz VDDA ripple to the OTA output, worst of 20 mismatch samples | at least 40 dB | 68.2 dB | 64.7 dB | 60.8 dB | extracted res1 |
| common-mode gain from VDDA to the OTA outputs at 5 MHz | | -21.9 dB | -16.1 dB | -23.3 dB | extracted res1 |
| comparator, 1 mV resolved | at most 4 ns | | 1.56 ns | | extracted comparator |
| comparator offset, sigma of 12 samples | | | 2.90 mV | | extracted comparator |
| differential phase margin, worse OTA | at least 55 deg | 90.1 deg | 91.4 deg | 85.9 deg | schematic OTA, extracted wiring |
| common-mode phase margin, worse OTA | at least 55 deg | 71.8 deg | 89.2 deg | 69.1 deg | schematic OTA, extracted wiring |
| P1A to P2A spacing error, 0.5 to 2 ns CLK edges | | 5.6 ps | 9.0 ps | 6.0 ps | schematic clkgen |
| spacing change for 0.1% of CLK duty | | -97.8 ps | -97.8 ps | -98.3 ps | schematic clkgen |

Every row of the specification is met on the model and the benches above. The peak SNDR is the
model's. On the whole macro on transistors the SNDR at -6 dBFS is 61 to 65 dB, under 70 dB, because
of in-band noise and spurs that the model does not have. They read -63.0, -65.4 and -61.3 dB
against the tone, where the model reads -77.4, -81.1 and -71.0 dB on the same records (-63.5 dB at
tt with reltol 1e-4). The transient has no device noise, so this error is the circuit's own. Its
cause is not found yet (design notes, `signoff/pending`). The in-band thermal noise is an estimate,
because ngspice has no periodic noise analysis, and it is within the -82 dBFS that the 76 dB
stretch goal needs. On transistors, with nominal devices, the image reads -73.6, -76.9 and
-68.0 dBc, so the -70 dBc stretch goal is missed at ff_hot, where the macro's own P1A to P2A
spacing is 12.1 ps (`doc/image_transistors.md`).

The controller, through the stock OpenROAD flow on sky130_fd_sc_hd at 10 MHz with the slow
(ss_100C_1v60) and fast (ff_n40C_1v95) corners and a 5% derate, routes with no violation, with
9.30 ns of setup slack and 0.22 ns of hold slack (DOUT's own hold slack 0.67 ns at the fast
corner). The worst setup path is the 10 ns bound that the constraints put on the asynchronous
rst_n and en into their synchroniser; the worst clocked path, DOUT into the falling-edge
capture, has about 48 ns. Its testbench around the model reports no failures, and its reset test in Icarus
finds no unknown output.

## Curves

SNDR against input amplitude at the three corners, one carrier start phase each. The start
phase moves a point by about 1 dB (at the peak, the lowest of 16 phases is 0 to 0.9 dB under the
figure).

![SNDR against amplitude](sweeps/sndr_sweep.png)

The model's spectrum at the peak SNDR at tt, with the 100 kHz band shaded in the inset.

![spectrum at peak SNDR](sweeps/spectrum_peak.png)

The image with res1's path terms and three-sigma capacitor mismatch against the P1A to P2A
skew and against CLK's duty error, each in the worse sign. The dotted line is pi f dt alone.

![image against skew and CLK duty](sweeps/image_sweep.png)

res1 as drawn (480 x 265 um), with each path's capacitor bank at the top, mirrored about the
axis, and the two device rows with OTA1 about the axis below them.

![res1 layout](res1_layout.png)

## Integration notes

**Coil interface.** The coil connects straight across INP and INN, with its centre tap on VCM.
The input is sampled on Cs1 (0.6 pF a side a path) through bootstrapped switches, so the coil
sees a switched load of about 0.6 pF a side (the sampling path's Cs1), recharged every 50 ns. The benches model the coil as 2 uH
with its tuning capacitor and a Q of 20 at 5 MHz, with the centre tap fed from VCM through 20 ohm
and 2 nH. Full scale is 0.8 V differential peak, and the coil's common mode must stay at VCM
within the bootstrapped switches' range (0.4 to 1.4 V on either pin).

**References.** VREFP and VREFN carry the DAC's charge, and VCM and VCMI the switched
capacitors' common-mode charge, once every phase. The macro holds MOS decoupling on each of them
and on both supplies (cell decap), and every bench drives them through 20 ohm and 2 nH. An
error in VREFP - VREFN scales the full scale one for one. A ripple on a reference at 5 MHz
lands in band.

**Clock.** CLK enters through an AC-coupled receiver biased from a replica inverter, so its
edge time (0.5 to 2 ns) does not turn into sampling skew. Its duty cycle does, one for one, and
must be held within the limit above. A clock taken from a divide-by-two of a faster clock
meets it by construction. CLK must run for a microsecond or so before RST is released, because the receiver's
bias has a time constant of 155 ns.

**Reset and start-up.** tulbpsd_ctrl holds RST while rst_n is low and for 4 CLK cycles after
it rises, so RST must stay asserted through the supply ramp. From a ramp with every capacitor
empty the OTAs' output common modes settle and the bitstream toggles within the start-up time
in the results. dvalid_o rises 32 cycles after RST is released.

**Supplies.** The macro shares its supply grid with the sensor DSP, so ripple on VDDA at 5 MHz
reaches the OTA outputs attenuated by the supply-rejection figure in the results, at least
60.8 dB at the corners and 57.8 dB at the corner crossings (`doc/crossings.md`).
