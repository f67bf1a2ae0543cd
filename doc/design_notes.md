# Design notes

Each entry is a failure met while designing, with its cause and fix. Figures name the bench and
corner that showed them; every run here is on the schematic netlists.

## OTA

**First-stage pair in triode.** The first cut ran the input pair at 0.25 V source-drain with
standard NMOS loads, and the DC gain was 38 dB (`ota_loop`, tt). The loads pulled D1 down to
0.71 V. We moved to LVT loads (D1 near 0.6 V) and a pair length of 1.5 um.

**Output common mode 0.2 V low.** The CMFB reference VB comes from a replica of the CMFB sink
M6B, and a switched-capacitor CMFB does not divide the replica's error by loop gain, so the
output common mode was off by the replica ratio error. The ratios now come from finger counts,
and the output common mode is within 18 mV of VCM at every corner (`ota_loop`).

**Common-mode phase margin 45 deg at ss_cold.** With the CMFB sink carrying 30% of the output
current the CM loop was too slow against the differential one. M6B now carries 120 of 170 uA,
giving 61 deg at ss_cold (`ota_loop`), at the cost of DC gain.

**DC gain below the 60 dB target.** `ota_loop` reads 55.1 dB at ss_cold, 52.8 dB at tt and
46.5 dB at ff_hot. The pair's output conductance (about 0.15 V above saturation), the AC-coupled
gate bias of the pull-up M7 (undriven below about 1 MHz) and M6B's output conductance set it.
This is a design target, not a limit of the specification. Its effect on the loop is to be
carried into the model.

**Slew at ss_cold.** A 0.7 V step slews at 135 V/us at ss_cold, against 175 V/us for the planned
1.4 V path-exchange jump in 8 ns. The resonator still settles inside its phase
(`resonator_step`), so no change was made yet.

## Switches

**A transmission gate at 0.9 V leaves a 90 ns tail at ss_cold.** An early step test of the OTA
network with the sampling-capacitor bottom plates swung around VCM through transmission gates
settled in 90 ns. Every switch on a swinging node is therefore a bootstrapped NMOS (see also the
reset entry below for the fixed VCM level).

**Bootstrap gate boost at ff_hot.** A 200 fF bootstrap capacitor left only 0.85 VDDA across the
gate at ff_hot (`switch`). It is now about 300 fF.

## Comparator

**Hysteresis above 1 mV.** With the NAND SR latch driven straight from the StrongARM outputs, a
+1 mV input after a -50 mV decision read 0 at ss_cold (`comparator`). The NAND's input
capacitance depends on the latch state and unbalanced the StrongARM. Each StrongARM output now
drives one inverter, and the inverted, active-high outputs set and reset a NOR SR latch. The
residual hysteresis is below 15 uV, and D/DB keep the planned meaning.

**Offset.** An input pair of W 6 um, L 0.3 um gave a sigma of 3.7 mV over 12 mismatch seeds at
ss_cold. The pair is now W 8 um, L 0.4 um, with a sigma of 2.5 mV.

## Clock generator

**Slicing asymmetry that grew with edge time.** With the receiver and its second stage at
L 0.5 um biased near threshold, the P1A to P2A spacing error was 70 to 130 ps (`clkgen`). Both
now use L 0.15 um, and the second stages copy the receiver.

**Complement path sliced at a different threshold.** A pass gate in front of the complement
slicer let the NOR slice the receiver output at its own threshold, an error of -30 to -90 ps.
The split is now three stages on each side.

**Receiver bias time constant.** A 60 kohm bias resistor gave 49 ns against a 50 ns half period.
It is now 190 kohm (155 ns).

**Simulator scatter.** At the default reltol the 0.5 ns edges scattered 20 to 30 ps from cycle
to cycle. The `clkgen` and `resonator_step` benches set reltol to 1e-4.

## Resonator

**Common mode from the operating point.** The SC CMFB sense capacitors float in the operating
point, so the OTA output common mode starts far from VCM and is pumped to it over about 0.8 us
at ss_cold (`resonator_step`, first run). The bench now holds RST for 0.9 us before its steps.
The start from empty capacitors is the `startup` bench's job. The steps of that first run read
0.09 V instead of 0.4 V, which had a second cause, described next.

**Reset left 60% of the state at ss_cold.** The first cut put transmission gates on every
switch that goes to the fixed VCM level (the integrating pair's reset, the Cs2 and Cd2 bottom
plates), to save the bootstrap devices. At ss_cold the NMOS of such a gate is off at 0.9 V and
the PMOS is barely on, so the reset did not finish inside its 45 ns idle phase. `resonator_step`
at ss_cold read 0.24 V where the reset state should give 0.4 V, which is the fixed point of a
resonator that keeps 60% of its old state. Those switches are now bootstrapped NMOS like the rest.

## Measurement

**Input common mode read at the advanced edge.** The first `startup` run at tt read the OTA
input common mode 95 mV below VCMI. The post-processing sampled the virtual grounds at the strobe
edge, which is the advanced edge itself, when the virtual grounds float and take the switches'
charge. Read 2 ns earlier, the input common mode is within 6 mV of VCMI. Every state is now read
2 ns before the advanced edge.

## Loop model

**A dip in the amplitude sweep near -35 dBFS.** With -87 dBFS of thermal noise the chosen set
(k1 0.25, c1 0.6, a2 0.4) reads 31.1 dB at -35 dBFS against 37.7 dB at -40 dBFS (`make model`),
which the sweep's hole test (3 dB below any lower amplitude) counts as a hole. Three attempts
are recorded. The search over whole capacitor units (27 sets) found a dip near -35 to -40 dBFS
in every set. A finer grid with Ci2 of 10 units (144 sets) found the same. Moving the test tone
by 5, 11, 17 and 23 bins from 5 MHz moved the low-level figures between 20 and 46 dB with no
fixed position, so the dip is idle-tone pattern noise of the one-bit loop below about -35 dBFS
rather than a property of the coefficients. Near full scale, where the review found collapses,
the chosen set has none. The dip stays listed in `signoff/pending`.

## Simulation cost

The 1 us probe of the whole macro at ss_cold (`make cpu-probe`, the first cut's netlists) took
49.6 CPU seconds. The first full 17.5 us modulator run at tt took 1405 CPU seconds for 854
transistors, twice the planned 12 minutes. The clock generator went from 204 to 129 transistors,
the decision pipeline from 98 to 52 and the bootstrapped switch from 12 to 10, and the switches
at the VCM level went back to bootstrapped ones (see the reset entry above). In the first clean CI
run the modulator took 1445 to 1461 CPU seconds a corner, start-up 479 to 513, resonator_step 693
and the rest under a minute each. With the corners side by side on 8 cores the whole CI run took
27 minutes. Three more clean runs gave the same figures, with 1360 to 1431, 1586 to 1778 and 1832 to
1942 CPU seconds a modulator corner, in 27, 34 and 34 minutes. The spread follows the load on
the machine, not the netlists.
