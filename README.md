# tulbpsd

tulbpsd is a hard analog macro for an inductive position-sensor chip on SKY130. It digitizes the
5 MHz coil carrier directly with a double-sampled, fourth-order switched-capacitor bandpass
sigma-delta modulator clocked at 20 MS/s from a 10 MHz bench clock, for 70 dB peak SNDR in a
100 kHz band around the carrier. Two double-delay resonators share one OTA each between two
capacitor paths, a StrongARM comparator decides every half period, and a decision pipeline
drives the one-bit DAC's reference switches.

```
 coil (Q 20) --INP/INN--> [res1: OTA1, paths A/B] --u1--> [res2: OTA2, paths A/B] --w2--> [StrongARM + SR] --DOUT-->
                               ^ shared Cs1, v[n-3]             ^ Cd2, v[n-2]                  |
                               +---- VREFP/VREFN switches <--- [dacdrv: decision pipeline] <---+
 CLK --> [clkgen: replica-biased receiver, divide by 2, non-overlap, advanced phases, strobe]
 IBIAS --> [bias]   VREFP VREFN VCM VCMI VDDA VDDD --> [decap]
```

## Results

The figures below come from one `.ci/run` on a clean clone on 2026-12-21 (commit e93ad81), with
res1 and the comparator simulated from their extracted layouts and every other cell from its
schematic. The
last columns say which netlist set each figure and which bench printed it. Where a row names no
corner the figure is at tt, and brackets give the worst corner.

| figure | limit | result | from | bench |
|---|---|---|---|---|
| 5 MHz tone of 256 settled decisions against the input, -6 dBFS | within 1 dB | -0.12 dB (-0.13, ff_hot; +0.11, ss_cold) | extracted res1 and comparator | modulator |
| power, every supply and reference pin | at most 6 mW | 1.85 mW | extracted res1 and comparator | modulator |
| largest \|u1\| and \|w2\| at the end of a phase, -6 dBFS | at most 0.7 V | 0.45 V, 0.42 V (0.47 V, 0.43 V, ss_cold) | extracted res1 and comparator | modulator |
| 0.4 V differential step to 0.1%, ss_cold | at most 40 ns | 24.0 ns | extracted res1 | resonator_step |
| path exchange, end-of-phase error against -u1[n-2] + q, ss_cold | at most 10 mV | 2.3 mV | extracted res1 | resonator_step |
| 5 MHz VDDA ripple to the differential OTA output, worst of 20 mismatch samples | at least 40 dB | 39.5 dB, missed | extracted res1 | supply_ripple |
| the same on res1 alone, worst of 20 samples at each corner | at least 40 dB | 35.0 dB (ss_cold), missed | extracted res1 | res1_ripple |
| 1 mV resolved to a full SR-latch output, ss_cold | at most 4 ns | 1.56 ns | extracted comparator | comparator |
| comparator offset, sigma of 12 samples, ss_cold (printed only) | | 2.90 mV | extracted comparator | comparator |
| differential phase margin, worse OTA | at least 55 deg | 66.3 deg (63.8, ff_hot) | schematic, res1's extracted wiring added | ota_loop |
| common-mode phase margin, loop broken at CMG, worse OTA | at least 55 deg | 77.3 deg (63.1, ss_cold) | schematic, res1's extracted wiring added | ota_loop |
| start-up from empty capacitors, RST released at 1.5 us | at most 5 us | 1.78 us (2.03, ss_cold) | extracted res1 and comparator | startup |
| OTA input common mode after RST against VCMI | at most 50 mV | 14.1 mV (45.4, ss_cold) | extracted res1 and comparator | startup |
| P1A to P2A spacing error, 0.5 to 2 ns CLK edges | at most 20 ps | 5.6 ps (9.0, ss_cold) | schematic | clkgen |
| spacing change for 0.1% of CLK duty (printed only) | | -97.8 ps (-98.3, ff_hot) | schematic | clkgen |
| bootstrapped switch on-resistance spread, 0.4 to 1.4 V | at most 2 | 1.08 (1.11, ss_cold) | schematic | switch |
| on-resistance of a switch to VCM on res2's shared boosted line (printed only) | | 88.4 ohm (87.1 ss_cold, 86.3 ff_hot) | schematic | switch |

res1 and the comparator pass DRC and LVS in their own configurations (`signoff/res1.toml`,
`signoff/comparator.toml`). The behavioural loop model (`make model`) gives 80.8 dB SQNR and
78.9 dB SNDR with -87 dBFS of thermal noise at -3 dBFS in the band 5 MHz +- 50 kHz, with peaks
of 0.64 V (u1) and 0.59 V (w2), and 81.4, 81.1 and 79.0 dB of peak SNDR with the OTA gain and
feedback factors of tt, ss_cold and ff_hot. The real-number model that the specification's SNDR
and image rows judge is not built yet.

The supply rejection misses on the extracted res1. The schematic meets it (45.5 dB worst of 20
at tt), and `doc/design_notes.md` records the three layout and circuit attempts and what limits
it. What is not met or not built is listed in `signoff/pending`, which CI prints. The block
benches at the corner crossings are in `doc/crossings.md`.

## Layout

res1 (OTA1 with its CMFB, both paths' switches and the common-centroid array of Cs1 and Ci1)
and the comparator are drawn by short Magic scripts in `layout/`, which place the kit's own
devices. `make layout` builds them into `build/layout`. Every bench that holds res1 or the
comparator simulates their extracted netlists.

![res1](doc/res1_layout.png)

res1 is 787 x 267 um: path A's switches on the left, the OTA in the middle, path B mirrored on
the right, the 100-unit capacitor array in its dummy ring above and the bootstrap and
compensation capacitors below.

![comparator](doc/comparator_layout.png)

The comparator is 15.2 x 23.5 um, with its input pair as a common-centroid quad and its right
half the mirror of the left.

## Running it

The main job, the whole modulator on transistors at typical (about 40 minutes of CPU with the
extracted res1, 2449 s in the CI run):

    make modulator

The tests of the measurement code and the loop model, and the loop model itself:

    make test
    make model

The block benches at the corner crossings, once, outside CI (results in `doc/crossings.md`):

    make crossings

These need `ngspice`, `xschem`, `magic`, `netgen`, `klayout` and the SKY130 PDK under
`$PDK_ROOT`, and Python 3 with the packages in `requirements.txt` (numpy and pytest).
`make netlist` writes the leaf netlists from the xschem schematics into `build/sch`.

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machines. Only a run
whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed is listed in `signoff/pending`. There are three configurations:

| configuration | kind | what it judges |
|---|---|---|
| `signoff/tulbpsd.toml` | models | every row of the specification on the whole macro and its blocks, with res1 and the comparator extracted |
| `signoff/res1.toml` | analog | res1's DRC, LVS and extraction, and its supply rejection on res1 alone |
| `signoff/comparator.toml` | analog | the comparator's DRC, LVS and extraction, and its resolve time |

CI (`.ci/run`) builds the netlists and layouts, runs `make test`, then `signoff run` on the
three configurations side by side (the two block configurations on one core each, the whole
macro on the rest), and prints `signoff/pending` and each bench's CPU time.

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
| DOUT | 0 to VDDD | bitstream, one decision every 50 ns, valid 4 ns after each strobe |

The controller that will sequence RST and pair the decisions (`tulbpsd_ctrl`) is not written
yet. Its rule for the pair is fixed already: `dout[1]` holds the earlier decision, captured on
the falling CLK edge, and `dout[0]` the later one, captured on the rising edge. Swapping them
mirrors the spectrum about fs/4 while every amplitude figure still passes.

## Repository

| folder | contents |
|---|---|
| xschem | leaf cells (schematics and symbols) |
| spice | res1, res2 and the top level tulbpsd, with estimated wire loads where nothing is drawn |
| layout | Magic scripts of the drawn cells |
| benches | ngspice decks, one per bench, and the bench parts they include |
| model | the behavioural loop model, the source of the capacitor ratios |
| measure | tone fit, SNDR and the benches' post-processing |
| tools | CI's bench-time script, the crossings runner, the layout PNG and net-capacitance scripts |
| signoff | the sign-off configurations, the locked limits and the pending list |
| tests | tests of the measurement code and the loop model, and the planted faults |
| doc | design notes, the design review table, the crossings and the layout pictures |
