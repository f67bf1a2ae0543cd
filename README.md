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

## Results at typical

RESULTS_TABLE

Every figure comes from the schematic netlists (junction areas given, estimated wire loads at the
SPICE level); nothing is drawn or extracted yet. What is not met or not built is listed in
`signoff/pending`, which CI prints.

## Running it

The main job, the whole modulator on transistors at typical (about 25 CPU minutes):

    make modulator

The tests of the measurement code and the loop model:

    make test

Both need `ngspice`, `xschem` and the SKY130 PDK under `$PDK_ROOT`, and Python 3 with the
packages in `requirements.txt` (numpy and pytest). `make netlist` writes the leaf
netlists from the xschem schematics into `build/sch`.

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machines, which
runs every bench at the corners of `signoff/tulbpsd.limits.toml` and holds each figure to the
specification. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means
that everything that failed is listed in `signoff/pending`. CI (`.ci/run`) builds the netlists,
runs `make test`, then `signoff run` on every configuration in `signoff/`, and prints
`signoff/pending` and each bench's CPU time.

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

## Layout of the repository

| folder | contents |
|---|---|
| xschem | leaf cells (schematics and symbols) |
| spice | res1, res2 and the top level tulbpsd, with estimated wire loads |
| benches | ngspice decks, one per bench, and the bench parts they include |
| model | the behavioural loop model, the source of the capacitor ratios |
| measure | tone fit, SNDR and the benches' post-processing |
| tools | generators of the schematics that were sized by sweeps, and CI helpers |
| signoff | the sign-off configuration, the locked limits and the pending list |
| doc | design notes and the design review table |
