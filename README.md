# tulbpsd

tulbpsd is a hard analog macro for an inductive position-sensor chip on SKY130. It digitizes the
5 MHz coil carrier directly with a double-sampled, fourth-order switched-capacitor bandpass
sigma-delta modulator clocked at 20 MS/s from a 10 MHz bench clock, for 70 dB peak SNDR in a
100 kHz band around the carrier on its model. The circuit on transistors does not reach that figure
yet and reads 61 to 65 dB SNDR at -6 dBFS (`signoff/pending`). Two double-delay resonators share
one OTA each between two capacitor paths, a StrongARM comparator decides every half period, and a
decision pipeline drives the one-bit DAC's reference switches.

```
 coil (Q 20) --INP/INN--> [res1: OTA1, paths A/B] --u1--> [res2: OTA2, paths A/B] --w2--> [StrongARM + SR] --DOUT-->
                               ^ shared Cs1, v[n-3]             ^ Cd2, v[n-2]                  |
                               +---- VREFP/VREFN switches <--- [dacdrv: decision pipeline] <---+
 CLK --> [clkgen: replica-biased receiver, divide by 2, non-overlap, advanced phases, strobe]
 IBIAS --> [bias]   VREFP VREFN VCM VCMI VDDA VDDD --> [decap]
```

## Results

The figures below come from one `.ci/run` on a clean clone on 2026-12-21 (commit cb3239c, 12
minutes on 8 cores), with res1 and the comparator simulated from their extracted layouts and
every other cell from its schematic, and the controller as RTL in Icarus through d_cosim in the
whole-circuit runs. The last columns say which netlist set each figure and which bench printed
it. Where a row names no corner the figure is at tt, and brackets give the worst corner.

| figure | limit | result | from | bench |
|---|---|---|---|---|
| peak SNDR in 5 MHz +- 50 kHz, matched paths, 8192 points, Kaiser beta 7, states inside each OTA's range | at least 70 dB (76 dB stretch) | 79.1 dB (81.3, ss_cold; 79.3, ff_hot) | model, block runs on extracted res1 and comparator | model |
| the same amplitude over 16 carrier start phases, lowest (printed only) | | 77.7 dB (78.4, ss_cold; 76.3, ff_hot) | model | model |
| image at res1's fitted path terms, three sigma of capacitor mismatch and the clock's worst skew, -6 dBFS | at most -60 dBc (-70 dBc stretch) | -82.2 dBc (-74.2, ss_cold; -83.5, ff_hot) | model, as above | model |
| res1's path difference in coupling at 5 MHz plus two standard errors | at most 0.02% of a DAC step | 0.016% (0.011, ss_cold; 0.021, ff_hot, missed) | extracted res1 | model |
| its standard error | at most 0.01% | 0.005% (0.006, ff_hot) | extracted res1 | model |
| largest \|u1\| and \|w2\| at -3 dBFS over 16 start phases, no clip | at most 0.8 V | 0.64 V, 0.59 V (0.65 V, 0.59 V, ss_cold) | model | model |
| in-band thermal noise, an estimate from res1 `.noise` (printed only) | | -83.9 dBFS (-86.1, ss_cold; -82.2, ff_hot) | extracted res1 | model |
| 5 MHz tone of 256 decisions after dvalid against the input, -6 dBFS | within 1 dB | -0.01 dB (+0.00, ss_cold; -0.03, ff_hot) | extracted res1 and comparator | modulator |
| the model's tone of the same record minus the transistors' | within 0.5 dB | -0.00 dB (+0.01, ff_hot) | model and extracted res1 and comparator | modulator |
| power, every supply and reference pin | at most 6 mW | 2.83 mW | extracted res1 and comparator | modulator |
| largest \|u1\| and \|w2\| at the end of a phase, -6 dBFS | at most 0.7 V | 0.43 V, 0.41 V (0.46 V, 0.42 V, ff_hot) | extracted res1 and comparator | modulator |
| 0.4 V differential step to 0.1%, ss_cold | at most 40 ns | 30.7 ns | extracted res1 | resonator_step |
| 1.4 V path-exchange jump to 0.1% of its final value, ss_cold | at most 40 ns | 35.2 ns (jump 1.400 V) | extracted res1 | resonator_step |
| path exchange, end-of-phase error against -u1[n-2] + q, ss_cold | at most 10 mV | 0.2 mV | extracted res1 | resonator_step |
| 5 MHz VDDA ripple to the differential OTA output, worst of 20 mismatch samples | at least 40 dB | 68.2 dB | extracted res1 | supply_ripple |
| the same at ss_cold and ff_hot (`signoff sim`, same netlists) | at least 40 dB | 64.7 dB, 60.8 dB | extracted res1 | supply_ripple |
| the same on res1 alone, worst of 20 samples at each corner | at least 40 dB | 70.6 dB (66.3, ss_cold; 60.4, ff_hot) | extracted res1 | res1_ripple |
| common-mode gain from VDDA to the OTA outputs at 5 MHz, worse OTA | at most -10 dB | -21.9 dB (-16.1, ss_cold) | extracted res1 | supply_ripple |
| 1 mV resolved to a full SR-latch output, ss_cold | at most 4 ns | 1.56 ns | extracted comparator | comparator |
| comparator offset, sigma of 12 samples, ss_cold (printed only) | | 2.90 mV | extracted comparator | comparator |
| differential phase margin, worse OTA | at least 55 deg | 90.1 deg (85.9, ff_hot) | schematic, res1's extracted wiring added | ota_loop |
| common-mode phase margin, loop broken at CMG, worse OTA | at least 55 deg | 71.8 deg (69.1, ff_hot) | schematic, res1's extracted wiring added | ota_loop |
| start-up from empty capacitors, RST released by the controller at 1.53 us | at most 5 us | 1.78 us (1.78, every corner) | extracted res1 and comparator | startup |
| OTA input common mode after RST against VCMI | at most 50 mV | 3.9 mV (33.0, ss_cold) | extracted res1 and comparator | startup |
| P1A to P2A spacing error, 0.5 to 2 ns CLK edges | at most 20 ps | 5.6 ps (9.0, ss_cold) | schematic | clkgen |
| bootstrapped switch on-resistance spread, 0.4 to 1.4 V | at most 2 | 1.09 (1.12, ss_cold) | schematic | switch |
| bootstrapped switch's turn-off dip on a node held as OTA1's output | at most 20 mV | 15.2 mV (16.8, ss_cold) | schematic | switch |
| controller testbench around the model, failures | 0 | 0 | RTL | logic |
| controller outputs unknown after reset in Icarus | 0 | 0 | RTL | logic |
| violations after detailed routing, stock OpenROAD flow, sky130_fd_sc_hd | 0 | 0 | routed controller | flow |
| setup slack at 10 MHz, slow and fast corners, 5% derate | at least 0 | 9.30 ns | routed controller | flow |
| hold slack, slow and fast corners, 5% derate | at least 0 | 0.22 ns (DOUT's own 0.67 ns at the fast corner) | routed controller | flow |

res1 and the comparator pass DRC and LVS in their own configurations (`signoff/res1.toml`,
`signoff/comparator.toml`), and both end in SIGNOFF PASS. signoff runs the supply rejection's 20
mismatch samples of the whole-macro configuration at tt, so the ss_cold and ff_hot figures of
that row come from `signoff sim` on the same commit. The corner crossings (`make crossings`,
`doc/crossings.md`) miss no row: the supply rejection is 57.8 dB at worst (ff devices at
1.62 V and 85 C) and the common-mode gain -15.3 dB at worst.

The real-number model (`model/tulbpsd.sv`, run in Icarus by the `model` bench) takes its
parameters from block runs at the same corner: each OTA's gain and feedback factor (the leak)
and its output range from a DC sweep, res1's transfer with each path's own terms and their
standard errors, res2's settling in the whole macro, 40 seeded mismatch samples of the
extracted res1's capacitor units, the noise from res1's `.noise` (an estimate, read across
Ci1's plates), the extracted comparator's offset and hysteresis, and the worst P1A to P2A
spacing of clkgen over 0.5, 1 and 2 ns CLK edges with each phase loaded by what the extracted
res1, res2 and the top-level wires put on it. The transfer run drives res1 with 96 uses a path,
a pseudo-random decision pattern and an input stepped between five levels over the full scale,
and fits each path's input and DAC weights, its coupling to the other path's decision and
sampled input, to its own previous decision and to the direction of a change, its offset and a
slow node's pull. The paths' coupling differs by 0.002 to 0.010% of a DAC step at 5 MHz, inside
what the fit's own scatter gives: with two standard errors it reads 0.021% at ff_hot, just over
the 0.02% row, and the transfer pattern of another seed reads 0.011 to 0.013% at the three
corners (design notes).

The image was also measured on the whole macro on transistors (`make image-transistors`, 2048
decisions after dvalid at 5.01953125 MHz, -6 dBFS, nominal devices, about 2.15 million
iterations a corner, outside CI) and compared with the model on the same records
(`doc/image_transistors.md`):

| corner | transistors | model, same record | floor (matched model) |
|---|---|---|---|
| tt | -73.6 dBc | -93.5 dBc | -88.4 dBc |
| ss_cold | -76.9 dBc | -84.0 dBc | -102.7 dBc |
| ff_hot | -68.0 dBc | -71.4 dBc | -86.3 dBc |

The transistors read 3.4 to 19.9 dB worse than the model and miss the -70 dBc stretch row at
ff_hot. The same records, read with the same weighted fit, carry -63.0, -65.4 and -61.3 dB of
in-band noise and spurs against the tone at tt, ss_cold and ff_hot (-63.5 dB at tt with reltol
1e-4), where the model has -77.4, -81.1 and -71.0 dB (design notes). The transient has no device
noise, so this is the circuit's own error, and part of it is what the image fit reads. On
transistors the SNDR at -6 dBFS is therefore 61 to 65 dB, under the 70 dB of the specification. The
peak SNDR of 79.1 to 81.3 dB in the results above is the model's. The cause is not found yet, and
`signoff/pending` lists both rows (transistor_sndr, transistor_image).

The tone is fitted by least squares weighted with the spectrum's own Kaiser window, and one fit
serves the SNDR, the tone error, the agreement and the image (`measure/spectrum.py`). The
behavioural loop model in Python (`make model`, `doc/sweeps/loop_model.txt`) that chose the
capacitor ratios gives 81.3 dB SQNR and 78.7 dB SNDR with -87 dBFS of thermal noise at -3 dBFS,
medians over 16 carrier start phases, and no hole from -60 to -1 dBFS. The noise that the model
bench estimates is -82.2 to -86.1 dBFS, within the -82 dBFS that the 76 dB stretch row needs,
and the peak SNDR meets the stretch row at every corner. The SNDR against amplitude (`make
sweep-sndr`) and the image against mismatch, skew and CLK duty (`make sweep-image`) are in
`doc/sweeps`, with their plots, and the datasheet is `doc/datasheet.md`. What is not met or not
built is listed in `signoff/pending`, which CI prints.

## Layout

res1 (OTA1 with its CMFB, both paths' switches and a common-centroid capacitor bank a path)
and the comparator are drawn by short Magic scripts in `layout/`, which place the kit's own
devices. `make layout` builds them into `build/layout`. Every bench that holds res1 or the
comparator simulates their extracted netlists.

![res1](doc/res1_layout.png)

res1 is 480 x 265 um. Each path's bank of Cs1 and Ci1 sits at the top, path B's the mirror image
of path A's about the cell's axis with a grounded dummy column between them. Under the banks,
row 1 holds each path's output and top-plate switches and OTA1's input quad on the axis, and
row 2 each path's input and reference switches and the rest of OTA1 about the axis. The sampling
phases enter at the axis, and their two branches are equal within 0.2%. The extracted wiring is
at most 79.8 fF a virtual ground with the plates that join it in delivery and 113.1 fF an
output, against a drawn budget of 80 and 120 fF (`tools/net_caps.py`).

![comparator](doc/comparator_layout.png)

The comparator is 15.2 x 23.5 um, with its input pair as a common-centroid quad and its right
half the mirror of the left.

## Running it

The main job, the whole modulator on transistors at typical (337,004 Newton iterations with the
extracted res1, 215 CPU s in the CI run above; the earlier res1 took 337,299 iterations, 264 CPU s
here and 2,781 s on a slower host):

    make modulator

The tests of the measurement code, the models and the controller's post-processing, and the
behavioural loop model with its coefficient search (about 8,600 loop runs; the result is
written to `doc/sweeps/loop_model.txt`):

    make test
    make model

The long sweeps on the real-number model and the sensitivity of the agreement run to the
parameters it leaves nominal (each first runs the model bench at the three corners, about 6
minutes; results in `doc/sweeps`, committed with their failures):

    make sweep-sndr
    make sweep-image
    make model-sensitivity

The image on the whole macro on transistors at the three corners side by side, against the
model on the same records (about 2.15 million iterations a corner, 25 minutes on the host of
the CI run above;
`IMAGE_CORNERS=tt` runs one corner), and the comparison alone on runs already made, after the
model changes (results in `doc/image_transistors.md`):

    make image-transistors
    make image-compare

The block benches at the corner crossings, once, outside CI (results in `doc/crossings.md`):

    make crossings

These need `ngspice`, `xschem`, `magic`, `netgen`, `klayout`, Icarus Verilog (`iverilog`,
`vvp`, also through ngspice's d_cosim), OpenROAD-flow-scripts under `$FLOW_HOME` with `yosys`
and `openroad`, the SKY130 PDK under `$PDK_ROOT`, and Python 3 with the packages in
`requirements.txt` (numpy, pytest and matplotlib for the sweep plots).
`make netlist` writes the leaf netlists from the xschem schematics into `build/sch`.

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machines. Only a run
whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed is listed in `signoff/pending`. There are three configurations:

| configuration | kind | what it judges |
|---|---|---|
| `signoff/tulbpsd.toml` | models | every row of the specification on the whole macro and its blocks, with res1 and the comparator extracted |
| `signoff/res1.toml` | analog | res1's DRC, LVS and extraction, its supply rejection on res1 alone, and its planted layout fault |
| `signoff/comparator.toml` | analog | the comparator's DRC, LVS and extraction, and its resolve time |

CI (`.ci/run`) builds the netlists and layouts, runs `make test`, then `signoff run` on the
three configurations side by side (the two block configurations on one core each, the whole
macro on the rest), and prints `signoff/pending` and each bench's CPU time and iterations.

Five planted faults, each a patch in `tests/faults` that signoff applies to a copy, were caught
in that CI run:

| fault | kind | caught by |
|---|---|---|
| comparator_pair_swap | layout: half of each input device's fingers gated from the other input | LVS |
| res1_quad_gate | layout: one half of OTA1's N input device gated from the VGP track | LVS |
| clkgen_replica_width | circuit: the receiver's bias replica drawn narrow | clock_spacing, 153 ps at ff_hot |
| clkgen_p2a_driver | circuit: P2A's driver pull-down a third of P1A's, so path B samples late | image (model), -49.1 dBc at ss_cold |
| ctrl_dout_swap | logic: the two bits of dout_o swapped | logic_bench, 127 failures |

That CI run took 12 minutes on 8 cores. The modulator took 336,779 to 353,386 iterations (183
to 216 CPU s) a corner and sets the time. An earlier CI run on a host where the same modulator
run took 2,781 CPU s took 60 minutes. Costs are compared in iterations, which are the same
on every host (`tools/bench_times.py` prints both).

## Ports

| port | level | function |
|---|---|---|
| VDDA | 1.62 to 1.98 V | OTAs, CMFB, switch bootstraps |
| VDDD | equal to VDDA | clock generator, comparator, decision pipeline |
| VSS | 0 V | the only ground |
| CLK | 0 to VDDD, 10 MHz | bench clock, AC-coupled inside |
| INP, INN | VCM +- 0.4 V at -6 dBFS | coil input, 0.8 V differential peak full scale |
| VREFP, VREFN | 1.30 V, 0.50 V | DAC references |
| VCM | 0.90 V | coil, OTA output and CMFB common mode |
| VCMI | 0.35 V | OTA input and sampling top-plate level |
| IBIAS | 20 uA into the pin | bias for both OTAs |
| RST | active high | clears the integrating capacitors; hold it through the supply ramp |
| DOUT | 0 to VDDD | bitstream, one decision every 50 ns, changing 0.6 ns (ff_hot) to 3.0 ns (ss_cold) after each CLK edge in the modulator runs, and earlier than 0.6 ns at ff, 1.98 V and -40 C, a faster corner than ff_hot that they do not run |

The controller `tulbpsd_ctrl` (`rtl/tulbpsd_ctrl.sv`, on sky130_fd_sc_hd) drives RST and pairs
the decisions. The whole-circuit benches run it as RTL through ngspice's d_cosim at the macro's
edge.

| port | function |
|---|---|
| clk | CLK |
| rst_n | asynchronous reset, active low, released through a two-stage synchroniser |
| en | run enable, through the same synchroniser; low restarts the sequence |
| bit_i | DOUT, captured on both CLK edges |
| res_rst_o | RST: high while rst_n is low and for 4 CLK cycles after it rises |
| dvalid_o | high from 36 CLK cycles after rst_n rises |
| dout_o[1:0] | the last CLK period's two decisions on each rising edge; dout_o[1] is the earlier one |

Swapping the two bits of dout_o mirrors the spectrum about fs/4 while every amplitude figure
still passes, so the logic testbench checks the order with an asymmetric sequence.

## Repository

| folder | contents |
|---|---|
| xschem | leaf cells (schematics and symbols) |
| spice | res1, res2 and the top level tulbpsd, with estimated wire loads where nothing is drawn |
| layout | Magic scripts of the drawn cells |
| benches | ngspice decks, one per bench, the bench parts they include, and the model bench's block decks (`benches/model`) |
| model | the real-number model (SystemVerilog) with its bench, block runs, netlist reader, sweeps, agreement and image comparison, and the behavioural loop model that chose the capacitor ratios |
| rtl | the controller tulbpsd_ctrl |
| flow | the controller's stock OpenROAD flow script and constraints |
| measure | the weighted tone fit, SNDR and image, the waveform reader, and the benches' post-processing |
| tools | CI's bench-time script, the crossings runner, the layout PNG and net-capacitance scripts |
| signoff | the sign-off configurations, the locked limits and the pending list |
| tests | tests of the measurement code and the models with their inputs (`tests/cases`), the controller's testbench and reset test (`tests/logic`), and the planted faults |
| doc | the datasheet, design notes, the design review table, the crossings, the sweeps and the layout pictures |
