# Design notes

Each entry is a failure met while designing, with its cause and fix. Figures name the bench and
corner that showed them. Runs are on the schematic netlists unless an entry says that res1 or
the comparator was extracted.

## OTA

**First-stage pair in triode.** The first cut ran the input pair at 0.25 V source-drain with
standard NMOS loads, and the DC gain was 38 dB (`ota_loop`, tt). The loads pulled D1 down to
0.71 V. We moved to LVT loads (D1 near 0.6 V) and a pair length of 1.5 um.

**Output common mode 0.2 V low.** The CMFB reference VB comes from a replica of the CMFB sink
M6B, and a switched-capacitor CMFB does not divide the replica's error by loop gain, so the
output common mode was off by the replica ratio error. The ratios now come from finger counts,
and the output common mode is within 18 mV of VCM at every corner (`ota_loop`).

**Common-mode phase margin 45 deg at ss_cold.** In the first output stage, with the CMFB sink
carrying 30% of the output current, the CM loop was too slow against the differential one.
M6B then carried 120 of 170 uA (61 deg at ss_cold, `ota_loop`). The entries below replace
that stage.

**DC gain below the 60 dB target.** The first output stage read 55.1 dB at ss_cold, 52.8 dB at
tt and 46.5 dB at ff_hot, set by the pair's output conductance, the AC-coupled pull-up gate
(undriven below about 1 MHz) and M6B's output conductance. The present OTA reads 64.2, 60.1
and 48.4 dB (`ota_loop`, schematic). This is a design target, not a limit of the
specification. Its effect on the loop is in the loop model (see Finite OTA gain below).

**Output common mode followed VDDA.** The first output stage drove each pull-up M7 through a
0.8 pF level-shift capacitor from the VSS-referenced first stage, so at 5 MHz M7's gate-source
voltage carried the VDDA ripple. The output common mode followed VDDA at +1.7 to +4.0 dB on
the schematic (+3.4 to +5.1 dB with the extracted res1), and every P/N mismatch turned it into
differential ripple (39.5 dB worst of 20 samples on the extracted res1). A capacitor from each
M7 gate to VDDA cut the CM gain to -0.4 dB but cost margin and added its own mismatch. Each M7
is now a mirror of a PMOS diode referenced to VDDA (MPDP, MPDN), fed by an NMOS (MNMP, MNMN)
whose gate is the other side's first-stage output, so the differential drive of the pull-up
and the pull-down adds. The output common mode now moves with VDDA at -21.9, -16.1 and
-23.3 dB (tt, ss_cold, ff_hot; worst of 20 mismatch samples -21.5, -15.1 and -23.0 dB), and
the worst of 20 samples of the differential rejection is 71.3, 65.0 and 60.2 dB
(`supply_ripple`, schematic, row `ota_supply_cm_gain` and `supply_rejection`), and 70.2, 68.0
and 57.7 dB with res1 alone (`res1_ripple`).

**Common-mode loop rang with the cross-coupled pull-up.** The first sizing of that stage (M6A
1x of the load, M6B 150 uA, M7 8x of MPD, 800 kohm CM sense) printed a CM margin of 250 to
273 deg, and a 20 uA common-mode current kick in the `ota_loop` network rang at 23 MHz, decaying
at tt and ff_hot and growing at ss_cold. At 1 kHz the broken loop had a gain of 45 and a phase
of -6 deg, so the phase did not start at another multiple of 360 deg. Between 3 and 35 MHz the
phase rose by about 215 deg while the gain fell to 1, which no stable minimum-phase loop does.
The pull-up path sees the first stage's common mode through MNM, with 8 times MNM's
transconductance against M6A's once, so a rise of D1's common mode raises the output. Above
about 1 MHz the loads no longer hold D1's common mode (800 kohm against the load gates), and
the Miller capacitors feed the output's common mode back to D1 positively. The broken loop then
has right-half-plane poles, and 180 plus the crossover phase means nothing. `ota_loop` now
takes each loop's phase from its lowest frequency, requires negative feedback with gain there,
reads the margin as 180 deg less the largest phase excursion wherever the gain is at least 1,
and prints no margin if the phase passes 180 deg either way with a gain above 0.5. Without
that last rule the first sizing read -40 to -55 deg at tt but +106 deg at ss_cold, where the
loop's gain peaked at 0.95 to 0.98 near 180 deg and the kick grew; with it that sizing gets no
margin at any corner. The stage was rebalanced: M6A is 3x the load (150 uA),
M6B carries 42 uA, so the net common-mode transconductance from D1 to the output is small, and
the CM sense resistors RLP and RLN are 50 kohm, so the loads hold D1's common mode past the CM
crossover. The CM margin is now 71.5, 88.9 and 68.7 deg (worse of both OTAs; tt, ss_cold,
ff_hot), and the same kick decays within 100 ns at every corner (a transient of the `ota_loop`
network, run outside the benches). The lower CM sense resistance costs first-stage gain, which the longer
pull-up and sink below win back.

**Thermal noise of OTA1.** With the cross-coupled pull-up the res1 noise estimate got worse,
-69.9 dBFS at tt (`res1_noise` block deck, schematic, read as before from OUTP to VGN), because
the 8x mirror multiplies MNM's and MPD's noise by 8 at the output. The contributions (.noise
per device) also showed that the old reading of Ci's charge took the noise voltage of the Ci
switches to 10 GHz, which never charges Ci (see Thermal noise in the model part), and the block
now reads across Ci's plates. By that reading, at tt on the schematic:

| attempt | change | in-band noise, tt |
|---|---|---|
| earlier OTA (level-shift capacitors), for reference | | -82.0 dBFS |
| 0 | cross-coupled pull-up, 8x mirror, as first sized | -73.2 dBFS (outer reading -69.9) |
| 1 | M6A 3x, M6B 42 uA, mirror 2x (MNM twice the load) | -79.0 dBFS |
| 2 | pair W 64 um, L 1 um (was 48/1.5), Miller 0.88 pF, loads W 20 um | -81.1 dBFS |
| 3 | loads W 10 um (strong inversion), M7 and MPD L 0.75 um, M6B L 1 um, Miller 1.0 pF, RZ L 0.5 um, RL 50 kohm | -84.1 dBFS |

Attempt 3 reads -84.1, -86.6 and -82.2 dBFS at tt, ss_cold and ff_hot (plate reading; the
old outer reading gives -75.9 dBFS at tt, about the earlier OTA's -75.8). At tt the loads make
28% of the noise power on Ci, the pair 14%, RZ 11%, MNM 11%, M6A 10%, the Ci switches 7% and M7
7%. What did not help: 1.5 times the tail current (-79.7 dBFS, because the loop's bandwidth
and with it the output stage's noise grew), a pair of 96/1.5 um (-78.8 dBFS, its capacitance
lowers the feedback factor), and loads of L 2 um at the same W/L (-80.8 dBFS). A 1.15 pF
Miller capacitor with RZ at 0.7 um gave -82.15 dBFS at ff_hot but settled in 32.1 ns at
ss_cold; 1.0 pF with RZ at 0.5 um settles in 26.7 ns. A bigger Cs1 and Ci1 unit (10.8 um) would
take the sampling noise (104 uV at tt, 121 uV at ff_hot) down by 3 dB, which moves the total by
about 0.1 dB now, so the unit stays 7.6 um. The model bench can't run on the schematic res1
(its capacitor and transfer blocks need the extracted names), so these figures come from the
`res1_noise` deck run outside the model bench with the schematic's net names and the model's own arithmetic
(k1 = 0.2495).

**Nulling resistor at the kit's shortest body.** The kit's res_high_po_0p35 generator draws a
0.5 um body with a poly.1a error (checked alone in Magic: 0.55 um and longer draw clean), so RZP
and RZN are 0.55 um (about 1.6 kohm against 1.5). The noise and margin figures above were taken
at 0.5 um; the model bench and `ota_loop` of the CI run in the README are at 0.55 um.

**Common-mode dip after each strobe.** In a 2.6 us whole-macro run at tt both OTA outputs dipped
together 0.5 ns after each strobe rise (u1 from 0.892 to 0.545 V, w2 to 0.65 V), while the VCM
pin sagged 58 mV and the differential did not move. The dip started when the main phase fell,
0.34 ns after the strobe rise, where every bootstrapped switch on an OTA output or on VCM turns
off. Inside bootsw the enable inverter turned MD on and pulled the bottom plate BOT to VSS
before MK had discharged GATE, so MA and MS briefly tied the signal node to VSS. It cost neither
settling nor headroom, because the advanced edge had already opened every top plate, but the
comparator saw a 0.24 V common-mode step on w2 0.5 ns into its evaluation.

MK discharges GATE into BOT, and its gate SEL rises only to VDDA, so with the signal node A near
VDDA it has almost no drive until BOT has started to fall (0.25 V of gate drive at 1.3 V and
ss_cold). Sizes alone therefore cannot put GATE's discharge fully ahead of BOT's at the top of
the range. We resized four devices and added none, so that res1's device list stays as drawn:

| device | was | now | why |
|---|---|---|---|
| MU | W 1 | W 4 | SEL rises first, turning MP off and MK on |
| MIP | W 2 | W 0.42, L 0.3 | ENB rises slowly, so MD starts on BOT later |
| MK | W 1 | W 8 | GATE follows BOT down at once |
| MA | W 2 | W 0.42, L 0.3 | its current while GATE is still high is what A loses |

At A = 0.5 V this puts GATE's discharge ahead of BOT's. At 0.9 V and above BOT still starts
down 0.04 ns (tt) to 0.13 ns (ss_cold) before GATE is off, and the weak MA then limits the
charge drawn. Putting GATE's discharge ahead at every level would take a discharge path that
does not go through BOT (a pull-down from GATE with a cascode at VDDA, two devices more).
vcmboost copies bootsw's drive and had the same race, so it got the same change (MU 8,
MIP 1/0.3, MK 12, MA 1/0.3).

The `switch` bench now holds three more bootsw instances as OTA1's output is held in res1
(1 pF through 1 kohm, A at 0.5, 0.9 and 1.3 V) and prints the largest dip of A below its held
level at turn-off (`race_dip_mv`, row bootsw_turnoff_dip, at most 20 mV), and the same for a
vcmboost line with four switches (`vcm_race_dip_mv`, printed only). A weaker hold (10 or
100 kohm) moves the figure by about 2 mV, because the node's capacitance sets it. All runs are
`signoff sim` on the schematic, before with the earlier sizes in the same bench:

| figure | tt before | tt after | ss_cold before | ss_cold after | ff_hot before | ff_hot after |
|---|---|---|---|---|---|---|
| race_dip_mv | 98.1 | 15.2 | 124.9 | 16.8 | 92.9 | 14.0 |
| vcm_race_dip_mv | 174.6 | 38.7 | 197.2 | 41.7 | 170.8 | 40.6 |
| ron_max_ohm | 89.6 | 91.8 | 88.5 | 92.1 | 87.5 | 89.2 |
| ron_spread | 1.080 | 1.088 | 1.108 | 1.124 | 1.068 | 1.072 |
| boost_ratio | 0.925 | 0.905 | 0.934 | 0.912 | 0.912 | 0.892 |
| ton_ns | 0.159 | 0.660 | 0.229 | 0.926 | 0.124 | 0.515 |
| toff_ns | 0.218 | 0.287 | 0.335 | 0.472 | 0.169 | 0.207 |
| vcm_ron_ohm | 88.5 | 89.0 | 87.2 | 88.2 | 86.4 | 86.8 |
| vcm_boost_ratio | 0.922 | 0.917 | 0.932 | 0.925 | 0.910 | 0.905 |
| vcm_ton_ns | 0.229 | 0.792 | 0.323 | 1.017 | 0.184 | 0.653 |
| vcm_toff_ns | 0.258 | 0.322 | 0.346 | 0.516 | 0.222 | 0.242 |

The price is the turn-on, which the weak MA slows by 0.4 to 0.7 ns (the gate reaches 90% of its
boost later), small against the 40 ns of the settling row. The vcmboost line turns four
switches off onto one node, so its figure is about four times bootsw's at 0.9 V. In
`resonator_step` at ss_cold (schematic, the OTA before its pull-up was driven by the
cross-coupled mirror) u1's common mode now dips at most 0.10 V for about 0.2 ns
after a phase end, against 0.50 V before, and the settling figures did not move (19.51 and
19.49 ns for the 0.4 V steps, 19.71 and 19.78 ns for the 1.4 V exchange). Two switches a side
turn off together on u1, and a dip of 0.10 V against about 20 mV from two bench instances
suggests that u1's common mode is held more lightly than the bench's 1 pF over that time. The
drawn res1 still carries the old sizes and must take these.

**Slew at ss_cold.** A 0.7 V step slewed at 135 V/us at ss_cold with the earlier OTA, against
175 V/us for the planned 1.4 V path-exchange jump in 8 ns. The present OTA's tail (about
100 uA at ss_cold) over the 1.0 pF Miller capacitor allows 100 V/us a side, 200 V/us
differential. `resonator_step` at ss_cold (schematic) settles the 0.4 V step in 26.7 ns and
its 0.8 V jump in 26.8 ns. A copy of that deck run with the references at 1.6 and
0.2 V, so that its decision burst builds states of +-0.7 V, makes a 1.40 V jump, which settles
to 0.1% in 33.4 ns, inside the phase. The bench now runs a 1.4 V exchange itself (see the
Resonator entry on it). On the drawn res1 the CI run of commit cb3239c reads 30.7 ns for the
0.4 V step, 0.7 ns over the 30 ns design target and inside the 40 ns row, and 35.2 ns for the
1.4 V exchange. The 1.0 pF Miller capacitors were chosen for noise, and on the schematic they
settle the step in 26.7 ns against 32.1 ns for 1.15 pF (Thermal noise of OTA1 above); the drawn
wiring adds the rest.

## Switches

**A transmission gate at 0.9 V leaves a 90 ns tail at ss_cold.** An early step test of the OTA
network with the sampling-capacitor bottom plates swung around VCM through transmission gates
settled in 90 ns. Every switch on a swinging node is therefore a bootstrapped NMOS (see also the
reset entry below for the fixed VCM level).

**Bootstrap gate boost at ff_hot.** A 200 fF bootstrap capacitor left only 0.85 VDDA across the
gate at ff_hot (`switch`). It is now about 300 fF.

**One boosted line for res2's switches to VCM.** Twelve of res2's bootstrapped switches only
ever connect a plate to VCM (the reset of Ci2's right plates, the Cs2 bottom plates in
delivery and the Cd2 bottom plates while sampling). Their source never moves, so each is now a
bare switch device on one of four boosted lines (P1, P2, RSTA, RSTB), each line driven by one
`vcmboost` cell in res2: bootsw without its switch, with a 1060 fF capacitor and the drive
devices scaled for four gates. This removes 72 of the macro's transistors. The `switch` bench
drives four such switches from one line: on-resistance 88.4, 87.1 and 86.3 ohm at tt, ss_cold
and ff_hot against bootsw's 84 to 87 ohm at 0.8 to 1.0 V, gate boost 0.92, 0.93 and 0.91 VDDA
as in bootsw, and turn-on and turn-off 0.07 ns slower. A first line with 880 fF left
0.91 VDDA at tt; the capacitor was raised to 1060 fF to match bootsw. These edge figures
predate the turn-off change (see the dip entry under OTA), after which the line turns on in
0.79 ns and off in 0.32 ns at tt, against bootsw's 0.66 and 0.29 ns. res1's four reset
switches to VCM stay bootstrapped, because res1 is drawn.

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

**CLK duty passes straight through.** The receiver removes edge-time effects but not duty
error, because the two sampling edges come from opposite CLK edges. The `clkgen` bench repeats
its 1 ns case with the high time 100 ps long (50.1% duty) and reads -97.8 ps of spacing change
at tt and ss_cold and -98.3 ps at ff_hot. Of the 64 ps skew budget for -60 dBc, 30 ps belongs to
CLK's duty and edges, which is about +-0.03% of duty. The datasheet will state that limit.
Nothing in the design was changed for it.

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

**The path exchange was judged at 0.8 V, against its phase-end value.** `resonator_step` built a
0.80 V exchange, while the model's peak states (|u1| up to 0.72 V at -1 dBFS) imply jumps of
about 1.4 V, and it read each settling time against the value at the phase end, which may still
be moving. After a third reset the bench now applies the 5 MHz decision pattern -1 -1 +1 +1 -1
-1 +1 with zero input, which takes path A to +0.6 V and path B to -0.8 V, so B's next use is a
1.4 V exchange. The clock's low half at 2.275 us is held for three half periods (a source in
series with the pulse cancels one high time), so that phase runs 147 ns and reaches its final
value. The settling to 0.1% of the jump is read against the value 2 ns before that phase ends
(`exchange_settle_ns`, row exchange_settling, at most 40 ns), and the jump itself is printed and
held to at least 1.35 V (`exchange_jump_v`, row exchange_jump). All runs below are `signoff sim`
at ss_cold, on the schematic except the last. The rows marked "earlier OTA" ran on a copy of the tree with the
OTA as it was before its pull-up was driven by the cross-coupled mirror.

| run | exchange_jump_v | exchange_settle_ns | settle_ns | step_v | jump_v | settle_jump_ns | exchange_err_v |
|---|---|---|---|---|---|---|---|
| current OTA, earlier bench and bootsw | | | 47.05 | 0.357 | 0.834 | 47.00 | 0.0234 |
| current OTA, bootsw resized | 1.418 | 56.2 | 47.04 | 0.356 | 0.832 | 46.97 | 0.0488 |
| earlier OTA, earlier bootsw | 1.396 | 19.71 | 19.51 | 0.399 | 0.798 | 15.46 | 0.0007 |
| earlier OTA, bootsw resized | 1.397 | 19.78 | 19.49 | 0.399 | 0.798 | 15.58 | 0.0006 |
| drawn res1 extracted | 1.395 | 26.55 | 23.97 | 0.397 | 0.797 | 19.33 | 0.0023 |

The drawn res1 still holds the earlier OTA and bootsw sizes, so it no longer matches the
schematics, and its row only shows what the drawn wiring costs (about 7 ns). The exchange's
figures on the final layout are still to be taken.

With the earlier OTA the 1.4 V exchange settles in 19.8 ns, 20 ns inside the row. With the
current OTA every settling figure of the bench misses, because the output rings through each
phase (about 50 mV differential in the 0.4 V step phases, and in the held phase 5 mV
differential with the common mode swinging 0.79 to 0.95 V over about 50 ns), so the settling
and path_exchange rows miss as well. exchange_settling stays listed in `signoff/pending` until
the OTA settles again.

## Layout

**res1 in two rows with a bank a path.** `layout/res1.tcl` draws res1 as 480.0 x 264.9 um
(127,200 um^2) with the retuned OTA1, against 440.3 x 259.7 um with the OTA it was first drawn
for and 787 x 267 um for the first one-row drawing (`doc/res1_layout.png`).
From the top:
- Two capacitor banks, path A's left of the cell's axis and path B's its mirror image right of
  it, with a grounded dummy column on the axis between them and a dummy ring around both. Each
  bank is ten unit columns by five rows. Every column is a chain: the units' top plates are
  joined by a met4 strap over the units and their bottom plates are merged on met3, so no plate
  line runs through the array. Columns 0, 3, 6, 9 are Ci P and 1, 2, 7, 8 Ci N (one centroid
  exactly); column 4 holds Cs P in rows 0-1 and Cs N in rows 2-4, column 5 the other way round,
  so Cs P and Cs N sit 0.1 column pitch either side of the centroid (five units can't do
  better). Each chain leaves from its lowest unit by a met4 line stacked on a met3 line in the
  gap on its outer side, 1.14 um from the next plate, down into row 1's channel. Path A's
  decision-switched Cs bottom plates are in columns 4 and 5, five columns from path B's units.
- Row 1: from each end inwards, each path's reset and output bootstrapped switches (xs16, xs17,
  xs7, xs9, xs11, xs13), then its top-plate switches with the ones on a virtual ground nearest
  the axis (xs14, xs15, xs2, xs3, xs6, xs8, xs4, xs5, xs10, xs12), and OTA1's input quad on the
  axis. A 1.6 um gap between the bootstrapped and the top-plate switches leaves room below for
  the 22.5 um Miller capacitor. The bootstrapped switches sit 6.5 um above the quad, just under
  the channel, and the top-plate switches 5.2 um higher again, under the output tracks, which
  carry no via there. So the stubs up to the outputs, virtual grounds and plates are short and
  the gate stubs take the length.
- Between the rows: row 1's bootstrap capacitors under their switches and, beside the quad where
  the output links pass, the output stage's Miller and CMFB sense capacitors (CCP and CSP left
  of the axis, CCN and CSN mirrored right). Their top plates join the output link by a met4
  strap above them, and only their bottom plates (ZP, ZN, CMC) go down to row 2's tracks.
- Row 2, its devices raised 5.5 um in the same way: each path's input and reference switches
  (xs0, xs1, xs18 to xs21) at the ends and the rest of OTA1 in the middle: the CMFB pmos, bias
  mirror, tail and pull-up diodes, then the output stage clustered about the axis (M7P, the
  CMFB's output pmos, M7N, then M6AP, M6BP, the CMFB's output nmos, M6BN, M6AN), then the
  CMFB's nmos, first-stage loads and mirrors. Each output's devices are kept apart this way,
  because side by side they added 3 fF of OUTP to OUTN coupling. A device longer than 14 um is
  drawn in equal parts with a tap between them, and the row's first device takes a tap on its
  left too, so M6A is two parts of 12 fingers and nothing is more than 15 um from a tap (LU.2). Each output device's drain fingers are joined by a met2 strap at least 1.2 um
  below the first track of row 2's channel (OUTN), across the fingers where they are taller. Its
  resistors, the CR and CVB capacitors and row 2's bootstrap capacitors are below.

Path B's switches are path A's in mirrored order about the same axis in both rows. Each row has
a channel of tracks above and below, one net a track; path nets share a track between the paths
(path A's span lies left of the axis, B's right), so no path-A net runs beside a path-B net. A
slot can also hold a bootstrapped switch's local net where it is empty beside the virtual
grounds, because those tracks only span the middle and the local nets only the ends. The outputs
are the first tracks of both upper channels (OUTP nearest in row 1 and OUTN in row 2, which
balances the pair to 0.2 fF). Row 1's supply tracks lie above the virtual grounds, which they
never cross, and the full-width VSS track is the shield there. Each capacitor chain's
bottom-plate track lies right above its top-plate track, so that the bare met4 below the stacked
exit is one pitch long, and the Cs columns' gaps are 5.1 um so that the two exits in each stay
apart. TOPN's pair of tracks lies below TOPP's, so that the Cs bottom plate beside CIPL's track
is BOTP, whose coupling to CIPL is no load in the straight group VGN + TOPP + CIPL. The decision
lines (DAP, DAN, DBP, DBN) run only in their own path's half, in row 2, and the bottom-plate
lines only in their own path's bank columns and channel span. Met3 links join the
rows for the outputs (either side of the axis), VCM, the quad's drains and tail (mirrored
about the axis), each path's bottom plates and the supplies. Every port and every net that the
benches hold is labelled on its tracks in the top cell.

**A size is a table entry.** Every device's W, L and nf (MIM W and L, resistor L and legs) sits
in the `size` table at the top of the script, keyed by cell and device (`ota.M7P`,
`bootsw.MS`, `nswitch.MN`). The OTA entries follow the retuned schematic: MNB 12/1, MIP and MIN
64/1 in 8 fingers, MLP and MLN 10/1 in 8, M6A 30/1 in 24, M6B 50/1 in 5, M7 120/0.75 in 16, MNM
20/1 in 16, MPD 60/0.75 in 8, CC 22.5 x 22.5 um, RL 50 um and RZ 0.55 um. The bootstrapped
switch carries MU 4/0.15, MK 8/0.15 (two fingers), and MA and MIP 0.42/0.3. The generators'
sizes set the placement: each row is drawn left to right from the devices' widths, row 2 is
measured first in a scratch cell so that its paths mirror about row 1's axis, and the OTA's
passives are placed at the first offset that clears the row's gate stubs and risers. The
bank's unit side is `unit` (7.6 um, as in `xschem/res1_path.sch`). With `unit` set to 9.0 and
10.8 um in a copy of the script under `build/unit_check`, Magic draws the cell with no DRC error
(480.0 x 273.7 um and 480.0 x 286.3 um). LVS and extraction at those sides need the
schematic's mimbank changed too and were not run with the retuned OTA.

**Per-net wiring.** `python3 tools/net_caps.py build/signoff/res1/netlists/res1.spice`, the
netlist that `signoff run signoff/res1.toml` extracts; "load" leaves out coupling inside the
group and to each plate's own bottom plate. The drawn budget is 80 fF a virtual-ground group and
120 fF an output.

| nets | load fF, first drawing | load fF, 413.6 um redraw | load fF, 440.3 um, old OTA | load fF now | drawn wiring fF | inside kit cells fF |
|---|---|---|---|---|---|---|
| VGP | 127 | 47.8 | 34.5 | 32.3 | 16.1 | 16.1 |
| VGN | 127 | 48.3 | 35.6 | 33.4 | 17.2 | 16.1 |
| OUTP | 316 | 142.6 | 116.8 | 113.1 | 62.8 | 38.9 |
| OUTN | 321 | 148.1 | 116.8 | 112.9 | 67.3 | 38.9 |
| VGP + xpa TOPN + CINL | 300-306 | 105.1 | 79.0 | 77.3 | 28.3 | 37.8 |
| VGP + xpa TOPN + CIPL | 300-306 | 102.6 | 79.8 | 77.5 | 26.8 | 37.8 |
| VGN + xpa TOPP + CIPL | 300-306 | 108.4 | 78.5 | 79.4 | 29.5 | 37.8 |
| VGN + xpa TOPP + CINL | 300-306 | 105.2 | 78.9 | 77.3 | 29.1 | 37.8 |
| VGP + xpb TOPN + CINL | 300-306 | 105.6 | 79.6 | 77.9 | 28.9 | 37.8 |
| VGP + xpb TOPN + CIPL | 300-306 | 102.2 | 80.1 | 77.8 | 27.1 | 37.8 |
| VGN + xpb TOPP + CIPL | 300-306 | 108.4 | 78.7 | 79.8 | 29.7 | 37.8 |
| VGN + xpb TOPP + CINL | 300-306 | 106.4 | 79.5 | 77.9 | 29.7 | 37.8 |

The last two columns come from `python3 tools/wiring_split.py`, which extracts a copy
hierarchically and sums the capacitors of the top cell (drawn wiring) apart from those inside
the placed generator cells (transistor contacts, and each MIM unit's top plate to substrate,
0.76 fF a 7.6 um unit). Their sum is within 0.1 fF of the flat figure for the virtual grounds,
but 7.0 and 11.7 fF under it for the outputs and 11 to 13 fF under it for the groups, so the
split is a guide and the flat figure is the one held against the budget.

Every group meets 80 fF (77.3 to 79.8 fF) and each output meets 120 fF (113.1 and 112.9 fF).
With the retuned OTA the outputs first read 120.6 and 120.4 fF: the kit cells give only 0.7 fF
more than with the old OTA, and the rest is drawn wiring, about 420 um of track an output
(297 um in row 1, 121 um in row 2), set by where the switches and the longer output stage sit
(M7 and M6A now 16 and 24 fingers, M6B's fingers 10 um tall). The outputs, virtual grounds
and plate tracks are now drawn at met2's minimum width (0.14 um instead of 0.3 um), which took
7.5 fF off each output. OUTP to OUTN is 17.4 fF. The virtual grounds agree within 1.1 fF P to N.

**A Cs bottom plate beside CIPL.** The stacked plate tracks put BOTP next to CIPL, so CIPL saw
2.82 fF from BOTP and 0.80 fF from BOTN. BOTP swings with the input while the path samples and
with the decision in delivery, and CIPL joins VGN in straight uses and VGP in exchanged ones, so
the unmatched 2 fF injects a charge whose sign follows the exchange, which no term of the
transfer fit has (it has no term for the exchange's parity). The transfer run's rms misfit rose
to 0.42 and 0.51 mV a use at ff_hot (`make model-runs`), five times that of the drawing before,
and coupling_se read 0.027 to 0.037% against its 0.01% row. Such an error also moves the
loop's quantization noise from DC and fs/2 to fs/4, into the band. A VSS shield (S:28) now runs
between BOTP and CIPL, two empty slots from CIPL, and BOTP and BOTN give CIPL 0.77 and 0.76 fF.
The shield's own coupling took the straight groups to 80.1 and 80.5 fF, and drawing the held
tracks at the minimum width brought them back to 79.4 and 79.8 fF. The output-side plate CIPR
still sees 1.36 fF from BOTP against 2.33 fF from BOTN, which does no harm of this kind, because
CIPR sits on the OTA's output in delivery. With the shield the misfit is 0.052 and 0.061 mV at
tt and coupling_se reads 0.0046% (`signoff sim signoff/tulbpsd.toml model --corner tt`).
The stacked tracks give each Cs1 half 34.3 to 34.7 fF of coupling to its own bottom plate and
each Ci1 half 137.5 to 140.0 fF. BOTP gives CIPL 2.8 fF and BOTN 0.8 fF, so 2.0 fF, about 0.3%
of the P half of Cs1, moves with each decision, the same in both paths. CINL sees 0.1 fF from
each. The two Cs top plates couple by 4.6 fF.

`benches/ota_loop.sp` now carries 80 fF a virtual ground (cw1gp, cw1gn) and 114 fF an output
(cw1op, cw1on), the worst group and the worse output rounded up. With 80 and 121 fF
`signoff sim signoff/tulbpsd.toml ota_loop` read a differential phase margin of 90.0 deg at tt,
91.4 deg at ss_cold and 85.8 deg at ff_hot, and a common-mode margin of 71.8, 89.2 and
69.1 deg, against 55 deg. The CI figures with the final loads are in the README.

**Branches of the shared phases.** `python3 tools/branch_caps.py` copies the layout, cuts each
phase that both paths use at the axis, labels the halves apart, extracts the copy with Magic and
prints each half's wiring capacitance and gate width:

```
axis at x = 216.432 um; wiring capacitance of each half (path A left, B right)
line      A fF    B fF   B-A %  A gate um  B gate um
P1A       13.0    13.0     0.1        8.0        8.0
P2A       13.1    13.1     0.2        8.0        8.0
P1        35.3    97.1   175.2        0.0       20.8
P1B       66.4    33.5   -49.6       16.0        0.0
P2        66.3    67.5     1.9       12.8        8.0
P2B       67.3    33.0   -50.9       16.0        0.0

pair       X in B fF Y in A fF  diff %  X total  Y total  diff %
P1A/P2A         13.0      13.1    -0.9     26.0     26.3    -1.1
P1/P2           97.1      66.3    46.5    132.4    133.8    -1.1
P1B/P2B         33.5      67.3   -50.3     99.9    100.4    -0.4
```
P1A and P2A, the advanced phases that open the top-plate switches and so set the sampling
instants, have equal halves within 0.2%. P1, P2, P1B and P2B can't have equal halves: P1 drives
path B's input switches and P2 path A's, and all four drive the CMFB switches, which sit in row 2
right (nmos) and left (pmos) of the axis. Their mirror images agree in total within 1.1% (P1
132.4 against P2 133.8 fF). Each half carries 5.0 to 7.6 fF more than with the old OTA, because
the wider OTA row stretches row 2's lower channel.

**Failures met in the redraw, cause and fix.**
- MiM spacing (capm.11, 220 errors): bank lines ran within 1.34 um of a unit's capacitor, whose
  edge lies 0.2 um inside its met3 plate on the top-contact side and 1.66 um on the other. Lines
  are now placed from the generator's offsets, and the exits pass the next dummy 0.01 um over
  the rule.
- Met3 spacing at the channel: a top line's via pad sat beside a bottom line that ran on down to
  a lower track. Bottom-plate tracks are above (nearer the banks than) top-plate tracks, so a
  bottom line always stops first.
- Met3 spacing (96 errors) once each bottom-plate track sat one pitch above its top-plate
  track: the top line's met3 pad (0.62 um tall) came 0.29 um from the bottom line's end. The pad
  is now 0.58 um tall, which still meets the met3 area rule.
- Met1 spacing (112 errors) after the bootstrapped switch's resize: the jog of a 0.42 um
  device's stepped stub sat 0.08 um from the device's own contact pad, which reaches past its
  width. The jog now clears at least 0.4 um of half-width.
- Met1 spacing: a resistor end's stub ran up beside an output-stage gate stub. The passives are
  placed at the first offset that keeps every resistor end 0.6 um from the row's stubs.
- LVS: the CMFB's switches came out LVT because the device type followed the tap kind; each
  entry now names its type.
- LVS: the tail was shorted to OUTN and then to TAP and TAN by a capacitor riser landing on a
  met3 link drawn earlier. The passives' search also clears the risers; it then found no place in
  100 um, because it cleared row 1's risers too, so risers are now kept by row.
- LVS: 61 dummy units' top plates floated (the shorting strap was drawn on the top-contact side).
- LVS: path B's plate nets shorted together when widened switches moved a row link onto a bank
  exit; the exits' x are now known before the links are placed. Drawing the banks first to get
  them crashed Magic after the scratch-cell measurement, so they are computed instead.
- Contacts under width after row 2 started on a quarter grid; its start is rounded to 10 nm.
- Branch mismatch of 2.5 to 2.7% between P1A's halves: the quad's drain and tail links and the
  VCM link crossed the phase tracks only right of the axis. The links are now mirrored about
  it, which leaves 0.2%.

**Failures met with the retuned OTA, cause and fix.**
- LVS against the retuned schematic: every resized OTA device differed, because the size table
  still held the old OTA. The table now holds the schematic's sizes.
- Three faults that an earlier version of the script met with the same sizes were fixed before
  the first build here, so these runs never showed them. The quad's lower gate strips, at
  10.3 um below row 1's line with 8 um fingers, land on the vias of the lower channel's first
  track and shorted D1P to VGP, so that channel now starts 3 um more than a finger's width
  below the line (11 um). M6A's 24 fingers are 31 um of diffusion, more than 15 um from a tap
  (LU.2), so long devices are split between taps. Magic extracts a serpentine of nx legs as
  nx (leg + 0.13) - 4.29 um, so RL's two legs are drawn 27.02 um long to give 50 um.
- The script stopped with CCN over a bootstrap capacitor: the 22.5 um Miller capacitor came
  within 1.2 um of row 1's last bootstrap capacitor on path B's side. A 1.6 um gap between
  each path's bootstrapped and top-plate switches makes room.
- Met2 spacing (met2.2, 40 errors): an output device's drain strap lay half a finger plus
  0.7 um above the row, which put M6B's (10 um fingers) 0.10 um from row 2's OUTP track and
  M7P's (7.5 um fingers) on OUTN's track. The strap now lies at least 1.2 um below the
  channel's first track, across the fingers where they are taller (0.5 um at first, which left
  OUTP's straps 0.2 um from the OUTN track).
- Magic crashed at the DRC check once, after `build/layout` had been written by the script of
  the old OTA. It ran clean once the old `.mag` files there were removed.
- The first split kept each part within 14 um of the tap on its right, which put M6A in three
  parts and M7 and MNM in two, and the outputs at 128.8 and 126.0 fF. A tap now stands on both
  sides of every part (the row's first device takes one on its left), so parts reach 26 um: M6A
  is two parts, M7 and MNM one, row 2 is 7.7 um shorter and the outputs read 126.0 and 123.8 fF.

**Wiring steps.** Largest group and largest output in fF, each from `tools/net_caps.py` on a
fresh build and its extraction (`signoff extract`, and `signoff run signoff/res1.toml --only
pex` from the retuned OTA on):

| step | group | output |
|---|---|---|
| one row | 265 | 320 |
| two rows and chained banks | 122 | 209 |
| split top-plate switch stubs | 120 | 212 |
| pair tracks a slot apart, output tracks next to row 2 | 117 | 178 |
| output drains strapped on met2 above the device | 117 | 157 |
| Cs gaps wider, no VSS fence at the quad, outputs and virtual grounds nearest row 1 | 114 | 154 |
| stepped B and BOT stubs, virtual grounds first in row 1's lower channel, top-plate tracks a slot from every neighbour | 108 | 148 |
| bootstrapped switch resized (MU, MK, MA, MIP) | 108.3 | 148.5 |
| switch rows raised 6.5 um (row 1) and 5.5 um (row 2), virtual-ground switches next to the quad | 101.1 | 135.9 |
| output capacitors between the rows beside the quad | 101.2 | 123.6 |
| outputs first in both upper channels, OUTN nearest in row 2 | 100.2 | 116.4 |
| local bootstrap nets in the empty slots beside the virtual grounds | 98.4 | 116.4 |
| each bottom-plate track one pitch above its top-plate track | 91.6 | 116.4 |
| virtual-ground jumpers beside their lower quad halves, mirrored pair tracks kept apart | 89.9 | 116.3 |
| row 1's supply tracks above the virtual grounds | 88.1 | 116.3 |
| no shield between the fixed levels (tail, VCM, VCMI) and the plate tracks | 87.3 | 116.3 |
| VSS track as the shield above the virtual grounds | 86.7 | 116.3 |
| top-plate switches raised 5 um more, under the output tracks | 82.3 | 116.9 |
| Cs column gaps 5.1 um | 82.1 | 116.9 |
| TOPN's chain tracks below TOPP's | 80.3 | 116.9 |
| top-plate switches 0.2 um higher (5.2 um above the bootstrapped ones) | 80.1 | 116.8 |
| retuned OTA sizes, long devices split with a tap on one side | 79.5 | 128.8 |
| long devices split with taps on both sides | 79.5 | 126.0 |
| each output's devices apart in row 2 (M7P, CMFB pmos, M7N; M6AP, M6BP, CMFB nmos, M6BN, M6AN) | 79.5 | 121.8 |
| an empty slot between OUTP and VSS in row 2's channel | 79.5 | 121.2 |
| output drain straps 1.2 um below row 2's first track (OUTN), not 0.5 um | 79.5 | 120.6 |
| output tracks 0.2 um wide instead of 0.3 um | 79.2 | 115.9 |
| a VSS shield between BOTP and CIPL (S:28), held tracks at met2's minimum width | 79.8 | 113.1 |

Tried and left out, same runs, each against the step before it:
- The plate tracks below VCM, VCMI and the tail: 89.8 against 89.9, because VCMI's stubs then
  cross the plate tracks.
- No empty slot under TOPP: 91.0 against 89.9.
- The quad's lower gates taken to their jumpers on met2 without lower-channel tracks: 89.7
  against 89.9, with VGP and VGN 1.8 fF apart.
- Row 1's supply tracks at the top of its channel: 88.8 against 88.1, because their stubs in
  the bootstrapped switches then cross the plate tracks.
- No shield between the outputs and the virtual grounds: 85.7 against 87.3, but VGP to OUTN
  rose to 2.4 fF against 1.2 fF for VGN to OUTP, so the shield stays.
- One empty slot fewer under TOPN and CINL: 86.1 against 86.7, with CIPL to CINR at 3.6 fF
  against 2.5 fF, left out for the P to N balance.
- The Ci tracks below the Cs tracks: 82.6 against 82.3. An extra slot under CIPL: 82.2 against
  82.1.
- TOPP below the Ci tracks and TOPN above them: 80.8 at worst, six groups under 80 fF, but the Ci
  bottom plates CIPR and CINR 6.0 fF apart (0.2 fF as drawn), so it is left out.
- From the step with TOPN's tracks below TOPP's, an extra slot under CIPL: 80.4 against 80.3.
  Cs gaps of 6.0 um: 80.6. The bottom-plate links to row 2 under the Cs columns instead of at
  the OTA's edge: 80.2, but the link then runs over a bootstrapped switch and BOTP and BOTN
  differ by 1.9 fF of coupling to its gate, so it is left out.
- The Ci tracks below both Cs pairs (TOPN and BOTN, then TOPP and BOTP at the top): BOTP and BOTN
  give CIPL 0.77 and 0.76 fF again, but the groups read 77.7 to 82.7 fF and CIPR and CINR are
  5.9 fF apart, so the order with BOTP beside CIPL is kept.
- With the retuned OTA and one-sided splits, an extra empty slot between the outputs in both
  upper channels: outputs 127.4 and 124.2 against 128.8 and 126.0, but the worst group rose to
  80.4. The same slot in row 2's channel alone: 129.0 and 125.3.
- From the step with taps on both sides, each output's M6A and M6B side by side (M6AN, M6BN,
  M6BP, M6AP): outputs 125.9 and 123.3 against 126.0 and 123.8, OUTP to OUTN down only
  0.35 fF. Left out for the P to N balance (2.6 against 2.2 fF), and superseded by the next
  step, which also moves M7P away from M7N.
- From the step with each output's devices apart, the P-row order turned round (M6AN, M6BN, CMFB nmos, M6BP, M6AP), so that
  M7N and M6AN face each other across the well gap: 122.2 and 120.3 against 121.8 and 120.5.
  The CMFB's output switches in P, P, N, N order: 121.7 and 120.5. Both left out.
- From the step with the extra slot in row 2, no empty slot between OUTN and row 1's shield S:1:
  OUTN 127.4 against 120.6, with the groups 0.8 fF lower. From the last step, the straps 2.0 um
  below the track: 120.6 and 120.6. The output links between the rows 1 um either side of the
  axis instead of 2 um: 121.3 and 121.0; 3 um: 121.0 and 120.8. A second empty slot between
  OUTP and VSS in row 2's channel: 120.5 and 120.5; with one more between OUTN and OUTP too:
  120.6 and 119.9. Each costs 0.8 um of height for at most 0.1 fF on the worse output.
- From the same step, a second empty slot between the outputs in row 1's channel: 119.2 and
  118.8, with the worst group at 80.4; the same slot in row 2's channel alone: 120.8 and 119.8;
  in row 1 with the slot under OUTN taken out: OUTN 126.2, beside the shield.

**Sign-off of res1 alone.** `signoff run signoff/res1.toml` on this layout with the retuned OTA:
DRC, LVS and PEX pass, the planted fault `tests/faults/res1_quad_gate.patch` (one half of the
quad's N device on the VGP track) is caught by LVS, and `res1_ripple` reads 60.4 dB worst of 20
samples (ff_hot) against the row's 40 dB, so its pending row is gone and the run
ends in SIGNOFF PASS. The figures printed: res1.area_um2 = 1.272e5,
res1.wiring_fF = 6243 (every extracted capacitor of the cell, R20), spec.supply_rejection =
60.4 dB. The run with the old OTA read 67.4 dB. With the retuned OTA the earlier steps read
60.5 dB (one-sided splits), 59.1 dB (two-sided) and 61.9 dB (output stage reordered), so the
figure moves by a few dB from one drawing to the next and stays 20 dB clear of the row.

**Comparator.** `layout/comparator.tcl` draws the input pair as a common-centroid quad and the
right half as the mirror of the left with each net swapped for its partner. The first version
read 1.0 mV of offset at ss_cold on the extracted netlist, all of it from the pair-drain tracks
DI1/DI2 having unequal capacitance, so the two tracks now cross over at the cell's axis, which
leaves -0.12 mV. The extracted wiring (55 fF in all, 6.8 fF on each of D and DB) slows the
resolve time at ss_cold from 1.10 to 1.56 ns. Over 12 mismatch samples the offset sigma is
2.90 mV extracted against 2.53 mV on the schematic.

## Benches

**Held charge in the .ac benches.** `supply_ripple` and `ota_loop` hold every floating net of the
real resonator cells at its charged level through keepers, under both forms of its name
(schematic and flat extracted). The keepers are 10 Mohm, not 1 Gohm. At ff_hot the off devices
of a bootstrapped switch leak a few nA, and through 1 Gohm its capacitor sagged 0.85 V and the
gate check failed. 10 Mohm is still 50 times or more the impedance of every held net at 5 MHz.
The virtual-ground keepers hold only Ci's differential charge, with the common mode at VCMI,
because the sampling capacitors refresh the input common mode to VCMI in the real circuit.

**Common-mode loop broken in place.** The CMFB loop is local to the OTA (output, CSP/CSN, CMC,
the M6B gates, output), so the ota cell now brings the M6B gates out as their own port CMG,
which res1 and res2 join to CMC. `ota_loop` breaks the loop there with a Tian probe while the SC
CMFB capacitors stay in place. With the earlier OTA it read 63.1 deg at ss_cold with crossovers
of 7.7 to 10.4 MHz. The earlier figure scaled a CMC-to-output gain by a DC ratio and had no
defined meaning. Every loop's margin is now read from its phase counted from 1 kHz, over all
frequencies where its gain is at least 1, and no margin is printed unless the loop shows
negative feedback at 1 kHz and stays below a gain of 0.5 wherever its phase passes 180 deg
(see the OTA part, common-mode loop rang). With the present OTA the crossovers are 18.9 to
55.4 MHz.

## Measurement

**Input common mode read at the advanced edge.** The first `startup` run at tt read the OTA
input common mode 95 mV below VCMI. The post-processing sampled the virtual grounds at the strobe
edge, which is the advanced edge itself, when the virtual grounds float and take the switches'
charge. Read 2 ns earlier, the input common mode is within 6 mV of VCMI. Every state is now read
2 ns before the advanced edge.

**The tone fit was a rectangular window.** `sndr_db` removed the tone by an unweighted
least-squares fit, and the loop's large out-of-band noise leaked into that fit through the
record's two ends. The fitted tone was then off by about one decision's worth (4/N of full
scale), set by the first and last bits, and the Kaiser-windowed residual showed the error as a
tone of about -60 dBc on the tone's own bins. The loop model at -6 dBFS over sixteen carrier
start phases (0 to 15 pi/8, ideal resonators, no noise) read 60.1 to 60.3 dB at four of them
and 78.5 to 82.4 dB at the others, and with -87 dBFS of noise ten of sixteen read 57 to 61 dB.
The fit is now weighted by the spectrum's own Kaiser window (basis and samples both multiplied
by it), and one fit serves the SNDR, the tone error, the agreement and the image
(`measure/spectrum.py`). The same sixteen phases now read 76.2 to 82.7 dB without noise and
74.6 to 77.5 dB with it. A known tone with shaped noise reads its SNDR within 0.01 dB and moves
by 0.27 dB when one end bit flips, which is the flipped bit's own noise; the unweighted fit of
the same record read 60 dB. Without noise two of the sixteen phases still read 3.7 dB above
their median (82.7 against 79.0 dB). That is the one-bit loop's own in-band noise, which
varies as much away from the tone's bins and from one record to the next of the same run, so
the test of that case stays in as a listed miss. With noise all sixteen lie within 3 dB.

**The image is one joint fit.** The image is now read from one Kaiser-weighted fit of the
offset, the tone and the image together, against the earlier main-lobe power of the windowed
residual. The joint fit separates a spur two bins from the tone, which the transistor image
run needs (bins 257 and 255 of 1024), so the older test that expected such a spur to be
refused stays in as a listed miss.

## Loop model

**The SNDR band followed the test tone.** The first measurement centred its 100 kHz band on the
tone, which sits 11 bins (27 kHz) above 5 MHz, so the band took in shaped noise from 5.05 to
5.077 MHz and the loop model read 76.6 dB at -3 dBFS. The band is now always 5 MHz +- 50 kHz.
With it, `make model` gives 80.8 dB SQNR and 78.9 dB SNDR with -87 dBFS of thermal noise at
-3 dBFS. The coefficient search (`python3 model/loop.py --search`) was rerun in the corrected
band and still ranks k1 0.25, c1 0.6, a2 0.4 first, with one hole against two or more for
every other set.

**A dip in the amplitude sweep near -35 dBFS.** With -87 dBFS of thermal noise the chosen set
reads 31.2 dB at -35 dBFS against 43.0 dB at -40 dBFS in the corrected band (`make model`),
which the sweep's hole test (3 dB below any lower amplitude) counts as a hole. Three attempts
were recorded before the band was corrected. The search over whole capacitor units (27 sets)
found a dip near -35 to -40 dBFS in every set. A finer grid with Ci2 of 10 units (144 sets)
found the same. Moving the test tone by 5, 11, 17 and 23 bins from 5 MHz moved the low-level
figures between 20 and 46 dB with no fixed position, so the dip is idle-tone pattern noise of
the one-bit loop below about -35 dBFS rather than a property of the coefficients. Near full
scale, where the review found collapses, the chosen set has none. Rerun with the weighted tone
fit and sixteen carrier start phases (`make model`, `doc/sweeps/loop_model.txt`), the dip is
gone: the median reads 42.7 dB at -40 dBFS, 47.9 dB at -35 and 51.8 dB at -30, the lowest
phase 41.1, 44.9 and 49.0 dB, and no amplitude falls 3 dB below a lower one. It was the
unweighted fit at one start phase, and nothing of it is left in `signoff/pending`.

**The search no longer ranks the built set first.** With the weighted fit and the median over
sixteen start phases, the search over whole capacitor units ranks k1 0.25, c1 0.4, a2 0.2
first, 0.23 dB ahead of the built k1 0.25, c1 0.6, a2 0.4 on the worse of -6 and -3 dBFS, and
the four best sets lie within 0.2 dB of each other (`make model`). That is well inside the
spread over start phases, so it gives no reason to change res2's capacitors, and the built
set stays. Its -3 dBFS states are 0.648 and 0.591 V against 0.639 and 0.509 V for the first
set. The test that asked for the built set to rank first stays in as a listed miss.

**Finite OTA gain.** The loop model now keeps 1/(1 + 1/(A beta)) of each path's charge at each
use, from each corner's DC gain and delivery-phase feedback factor. With the gains and
feedback factors that `ota_loop` measures with res1's extracted wiring (53.0 dB, 0.65 and 0.37
at tt; 55.2 dB, 0.67 and 0.39 at ss_cold; 48.3 dB, 0.63 and 0.35 at ff_hot, for OTA1 and OTA2)
the peak behavioural SNDR with thermal noise is 79.6, 79.3 and 79.2 dB (`make model`, median
over sixteen start phases, over the amplitudes whose states stay within 0.9 V), so the gain
stays as it is. OTA2's feedback factor is low because the OTA's input capacitance is large
next to res2's small capacitors. The leak costs little because the in-band noise is set by thermal noise and by
the shaped quantization noise at the band edges, 50 kHz from the notch, where kept-charge
factors of 0.994 (u1) and 0.989 (w2) a use at ff_hot barely lift the floor.

## Capacitor banks

**A bank written with m drew one unit's mismatch.** The combined models that signoff loads
draw a cap_mim_m3_1 mismatch scaled by 1/sqrt(mult) and ignore MF, so a 20-unit bank written
MF=20 m=20 had one unit's sigma. Every bank is now the project symbol `mimbank`, which writes
mult equal to m. The `cap_bank` bench over 30 seeds at tt gives a sigma of 0.031% for Cs1
(5 units), 0.0137% for Ci1 (20 units), and 0.059% for the same 20 units without mult. Three
sigma of the difference in k1 between the two paths is about 0.14%.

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

**The redesigned res1.** The CI run of 2026-12-21 on commit cb3239c took 12 minutes on 8 cores.
Its long benches, with the redesigned OTA, the resized bootstrapped switch and the compact res1
(CPU s and Newton iterations; the earlier res1's in brackets where the bench is the same):

| bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| modulator | 215 s, 337,004 (264 s, 337,299) | 216 s, 353,386 | 183 s, 336,779 |
| startup | 78 s, 139,416 | 77 s, 142,253 | 81 s, 140,992 |
| resonator_step, now with the held 1.4 V exchange (2.44 us instead of 1.8 us) | | 165 s, 228,962 | |
| model, transfer run with 96 uses (was 48) | 120 s, 366,891 | 134 s, 407,785 | 118 s, 361,022 |
| image_transistors (`make image-transistors`, outside CI) | 1231 s, 2,149,113 | 1309 s, 2,269,531 | 1233 s, 2,144,634 |

The extracted res1 costs the modulator no more iterations than before (337,004 against 337,299
at tt). resonator_step's time-out went from 90 to 100 minutes, three times its CPU time on the
slowest host seen (10.5 times slower); every other time-out still holds three times that.

**Cheaper transients.** The modulator, start-up and resonator step decks use KLU, which took
23% less CPU than the default solver on the modulator with the same tone error. The modulator
record ends 0.2 us after its last decision (16.6 us instead of 17.5 us). The settling part
before the record stays at 32 cycles, which the controller will count before it raises
dvalid. The loop's poles sit at radius 0.93 per sample, so 64 samples leave about 1% of the
start transient, and that transient rings near 5 MHz where it would bias the tone fit.
The configurations in `signoff/` run side by side in CI.

**The extracted res1 doubles the cost.** The drawn res1 has 371 transistors against 233 in its
schematic, because every finger of a multi-finger device is extracted as its own device, and
1515 wiring capacitors. At tt the modulator took 2250 CPU s with the schematic res1 and 3462 s
with the first extracted layout, and resonator_step at ss_cold 693 s and 1331 s (single
`signoff sim` runs on a shared 8-core host). In the clean-clone CI run of 2026-12-21, with the
final layout and everything side by side on 8 cores, the modulator took 3647 to 3678 CPU s a
corner, start-up 1463 to 1496 s, resonator_step 1743 s and every other bench under 4 minutes,
and the whole run took 68 minutes. The long benches' time-outs are three times the largest of those figures
or more (modulator 190 minutes, resonator step 90, start-up 80). A second CI run on the
final code gave 3263 to 3308 s, 1378 s and 1101 to 1168 s. A host 2.5 times slower would
have needed about 150 minutes for one modulator corner, past CI's limit of 120.

With the shared VCM lines in res2, the 0.3 ns step and the block configurations on one core
each (entries below), the clean-clone CI run of 2026-12-21 on commit e93ad81 took 2408 to
2460 CPU s a modulator corner, 989 to 1097 s a start-up corner and 1224 s for the resonator
step, 47 minutes in all (the modulator runs from minute 2 to minute 43); a `make crossings`
run shared the host for the first 20 minutes. A second run, on commit 959f7d3 with the host to
itself, took 2476 to 2551 s a modulator corner and 49 minutes in all: the modulator ran from
minute 2 to minute 44, and the planted fault's three clkgen runs, which signoff starts after
every bench, added 4 minutes at the end. On a host 2.5 times slower CI would take about 116
to 122 minutes, at its limit of 120. A 0.4 ns step (checked at tt only, above) would take
another 11% of the modulator's iterations; it needs the same check at ss_cold and ff_hot
first. The time-outs stay at three times the largest CPU figures of the earlier
runs (modulator 190 minutes, resonator step 90, start-up 80).

**CPU seconds on this host are not repeatable.** The same 1.5 us probe of the whole macro (the
CI run's tt netlist, 36110 iterations) took 176 CPU s in one run and 260 s in another ten
minutes later, and the 0.1 ns run below took 6.6 ms an iteration where the CI run took 8.1 ms.
Cost comparisons are therefore made in iterations and in instructions counted by
`valgrind --tool=callgrind`, which repeat. For 0.3 us of the modulator at tt (parsing
included) the counts were 98.0 G instructions with the schematic res1, 124.0 G with the
extracted res1 and 113.9 G with the extracted res1 and the shared VCM lines in res2 (next
entries). The extracted res1 adds 1123 circuit equations (3961 against 2838). Its devices carry
no nrd or nrs, so the kit's default diffusion resistance applies to them, which the schematic's
nrd=0 and nrs=0 leave out; a bare switch device without them read 103 ohm against 86 ohm with
them (tt, 0.8 V).

**The time step does not move the tone.** On the final extracted netlist at tt (copies of the CI
run's deck with only the step changed) the tone error read -0.1178, -0.1175, -0.1172, -0.1162
and -0.1186 dB with maximum steps of 0.1, 0.2, 0.25, 0.3 and 0.4 ns, and the power 1.8321 to
1.8328 mW in all but the CI run's own 0.2 ns figure (1.8524 mW, run under signoff's settings).
Between these runs 28 to 58 of the 256 decisions differ, but the fitted amplitude of the
bitstream is the same 0.4866 of full scale in every one, and the small differences come from
the input's fitted amplitude. The peak |u1| over the record moved between 0.441 and 0.475 V,
which is the scatter of a maximum over 256 samples of a chaotic loop. 0.3 ns takes 334,492
iterations against 404,778 at 0.2 ns (17% fewer), and the modulator deck now uses it. At
ss_cold the same change of step moved the tone from -0.096 to +0.111 dB (see the next entry).
An earlier pair of runs on the first extracted layout had read +0.25 dB at 0.2 ns and -0.14 dB
at 0.4 ns; that layout is gone and the pair was not repeated.

**The 256-decision tone moved in steps.** The tone error fits a 5 MHz sine to 256 one-bit
decisions taken at 20 MS/s. Unweighted, each fitted coefficient at a quarter of the sample rate
is a sum of 128 terms of +-1 over 128, so the fitted amplitude could only take values some
0.2 dB apart near -6 dBFS. At ss_cold 53 of the 256 decisions differed between the 0.2 and the
0.3 ns runs with the shared VCM lines, and the fitted amplitude moved by one such step, from
0.4866 to 0.4983 of full scale (-0.096 and +0.111 dB). The step was the record's ends. Over 64
consecutive 256-decision records of one loop-model run at -6 dBFS (`make model`) the unweighted
fit takes four values with 0.134 dB rms scatter, and the weighted fit 64 values with 0.006 dB
rms, all within 0.02 dB of the 8192-decision tone. On the transistors at tt the same record
reads -0.115 dB unweighted and -0.029 dB weighted, and the model's tone of the same record
+0.073 and +0.027 dB, so the agreement moved from +0.19 dB (one step) to +0.06 dB.

**Shared boost for the VCM switches.** res2's twelve bootstrapped switches to VCM now share four
boosted lines (see Switches), which takes the macro from 906 to 834 transistors and the
instruction count of the probe above by 8% (10% of the simulation without parsing). With the
shared lines at the 0.2 ns step the modulator read -0.1179 dB at tt and -0.096 dB at ss_cold
against -0.1175 and -0.10 dB before, and the states 0.445 and 0.457 V (`signoff sim`, single
runs). res1's four reset switches to VCM stay as they are, because res1 is drawn.

**CI's cores.** The two block configurations now run on one core each and the whole macro on the
rest (`signoff run -j`), so that the three modulator runs never share a core.

**The model bench, the controller and the flow in CI.** The clean-clone CI run of 2026-12-21 on
commit 67823d4 took 60 minutes. The modulator took 2728 to 2781 CPU s a corner (the model
sweeps shared the host for the first 10 minutes), start-up 1154 to 1172 s and the resonator
step 1353 s. The model bench's block runs take about 340 CPU s a corner, two ngspice runs side
by side, most of it the 880 ns transient of res1, and its Icarus runs under a minute. The
planted faults, which signoff starts after every bench, took 376 s, most of it the model bench
at three corners for the clkgen fault.


**Cost in iterations.** CPU seconds for the same run differ about eightfold between hosts (the
modulator at tt took 264 s in the clean-clone CI run of 2026-12-21 on commit d086442 and 2,781 s
on another host), so bench costs are compared in Newton iterations, which every long deck now
prints (`rusage everything`) and `tools/bench_times.py` lists. The modulator takes 333,062 to
337,299 iterations a corner, inside the plan's 12 minutes a corner (about 400,000 iterations at
1.8 ms), so the earlier row on its CPU seconds is closed. In the same CI run the start-up took
about 140,000 iterations a corner and the resonator step 161,772. The model bench's block runs
took 212 to 230 CPU s a corner, most of it the 5.38 us transfer run (180,397 to 201,408
iterations), and the whole CI run 14 minutes on 8 cores.

**The resonator step's third case.** The 1.4 V exchange (Resonator) lengthens
`resonator_step` from 1.8 to 2.44 us. At ss_cold it took 267,731 iterations and 77.7 CPU s on
the schematic, against 197,207 and 56.9 s for the 1.8 us deck (same OTA, earlier bootsw). With the
earlier OTA it took 264,468 iterations and 84.0 s, and with the drawn res1 extracted 210,983
and 101.9 s (single `signoff sim` runs on this host, the CPU from ngspice's log). Three times
the largest, times 10.5 for the slowest host seen, is 54 minutes, inside the bench's 90.

**Controller in the whole-circuit decks.** With XSPICE devices in a deck, ngspice cuts the
truncation-error tolerance trtol to 1 for the whole circuit. On 5 us of the modulator at tt
that took 78% more iterations (181,202 against 101,553). The decks set `xtrtol=7`, ngspice's
default, and the full run at tt then took 337,299 iterations against 334,492 without the
controller, with the tone at -0.1160 dB against -0.1161 dB. The first short run left dvalid at
0.9 V: a digital node inside the controller subcircuit was named dvalid, the same as the
analog port DVALID, because ngspice names are not case-sensitive. It is renamed.

## Real-number model

**The image read -60 dBc with matched paths.** The first image measurement fitted a sine at
the image frequency to the residual of the tone fit. The residual holds the loop's shaped
noise, which is near full scale far from the band, and a fit over the whole record is a
rectangular window, whose sidelobes brought that noise into the fit at about -60 dBc whatever
the mismatch. The image then became the power in the Kaiser window's main lobe (+-4 bins) of
the windowed residual, and is now one Kaiser-weighted fit of tone and image (Measurement).

**SNDR at some start phases.** With matched paths, both the loop model and the real-number
model read 57 to 63 dB at -6 dBFS (and at -3 and -9 dBFS) for some carrier start phases, and 74
to 78 dB for others, with the lost power on the tone's own bins. The cause was the unweighted
tone fit (Measurement). With the weighted fit the model bench also prints the SNDR at its peak
amplitude over sixteen start phases (median and lowest), beside the row's single record.

**Leak moves the -6 dBFS tone by more than 0.05 dB.** The agreement run was to leave leak,
noise and the comparator's offset nominal once the model showed that they move the tone by
less than 0.05 dB. `make model-sensitivity` (8192 decisions, eight carrier phases, each
corner's model bench figures) shows that noise and the comparator's offset and hysteresis do
stay under 0.05 dB, but the leak from each OTA's gain and feedback factor moves the tone by
more, up to about 0.15 dB at ff_hot (`doc/sweeps/model_sensitivity.md`). The modulator post
therefore fits each resonator's kept charge a use to its own run's end-of-phase states, with
each path's own input and DAC weights, and gives the model that leak. At tt the fit read
1.0007 for res1 and 0.9974 for res2 (rms misfits 2.0 and 0.23 mV).

**res1 keeps more charge than the DC gain says.** The model bench's res1 transfer run fits a
kept fraction of 0.9995, 0.9996 and 0.9991 a use at tt, ss_cold and ff_hot (both paths alike
within 0.0001), against 0.9966, 0.9974 and 0.9939 from 1/(1 + 1/(A beta)) with the 1 kHz gain. The gain that acts within one
phase is higher than the DC gain. The model bench uses the formula, which is the pessimistic
one, and prints the fit beside it.

**Thermal noise is 9 to 11 dB over the plan.** res1's .noise (an estimate: ngspice has no
periodic noise analysis) held in its integrating phase with noiseless keepers gave 197 uV rms
on Ci1 at tt with the extracted res1 and 97 uV across the sampling Cs1 (0.68 of 2kT/C, because
the plates' parasitics share it). Referred to the input through k1 that was 0.80 mV a sample
and -77.0 dBFS in band at tt, -78.4 at ss_cold and -75.6 at ff_hot, against the plan's
-87 dBFS. The noise at u1 itself is larger, but only the state frozen on Ci1 stays in the loop;
u1's own wideband noise is sampled by res2, whose input is divided by res1's gain in band.

That Ci1 figure was read from OUTP to VGN, outside the Ci switches, so it also held the
noise voltage across the switches in series with Ci, flat to 10 GHz, of which Ci only sees what
its RC corner passes. The block now reads
across Ci's plates. With the earlier OTA on the schematic at tt this gives 109 uV against
229 uV read outside, and -82.0 dBFS. The present OTA gives 84, 62 and 106 uV on Ci1 and
-84.1, -86.6 and -82.2 dBFS at tt, ss_cold and ff_hot (schematic; attempts in the OTA part).
Its four res_high_po resistors make noise (RZ 28 uV and RL 7 uV on Ci1 at tt). The remaining
gap to the plan's -87 dBFS is OTA1's loads, pair and output stage, and 104 to 121 uV of
sampling noise on Cs1. On the drawn res1 the model bench of the CI run of 2026-12-21 (commit
cb3239c) reads -83.9, -86.1 and -82.2 dBFS, within the -82 dBFS that the 76 dB stretch row
needs at every corner, and the peak SNDR is 79.1, 81.3 and 79.3 dB.

**The transfer run could not tell a path from a direction.** The first res1 transfer run held
its decisions between two changes, so each path had seven uses and one decision change (path
A's from -1 to +1, path B's from +1 to -1), and the other path's latest decision always equalled
the path's own previous one. Its fit put path A's k1 0.49 to 0.66% below path B's, with a
crosstalk term per path (1.14 and 0.72% of a DAC step at tt) that the model never received, and
that difference could equally have been a difference between the two directions of a change.
The run now drives D and DB as the comparator does, 1.5 ns after each CLK edge, from a fixed
pseudo-random pattern kept bounded by the ideal equation (|u1| at most 0.4 V), and steps the
input between -0.4, 0 and +0.4 V in mid-phase. Each path has 48 free-running uses, 9 to 11
changes in each direction and about half its uses with the other path's decision different
from its own previous one (5.38 us, 180,397 iterations at tt). The fit gives each path its
input weight, its DAC weight, the other path's latest decision, its own previous decision, the
direction of a change, its offset and the terms below, each with its standard error, and
refuses fewer than 30 uses, fewer than five changes either way or a condition number above
1000. The input and DAC weights of each path agree within their standard errors (0.0067 and
0.0010% of a step at tt), and k1 (0.2495 at tt) is 0.2% below the extracted banks' 0.2500 at
tt and ss_cold and 0.4% at ff_hot, which is the OTA's finite gain. The k1 difference between
the paths is now -0.006, -0.004 and -0.058% at tt, ss_cold and ff_hot. The old figure was the
coupling terms. Direction and own previous decision read within two standard errors of zero.

**The decision terms alone left 0.8 mV of residual.** The input leaks into the delivering path
during its phase (about -1% of a DAC step per volt), the input at the instant a path starts
sampling sets part of its sampled charge (+0.13% for path A, -0.21% for path B at tt), a
small share of the output of the phase before is carried (about 2e-4), and a slow node pulls
each state against a one-pole average (pole 0.87 to 0.91 a phase) of earlier outputs. With
those the rms misfit is 0.016 to 0.045 mV. Decision lags 3 to 10 were each significant alone,
but the slow node's term took all of them up; products of decisions, the next decisions
reaching D, x times v and squared states showed nothing. The first uses after RST fit worse
while the slow node recovers, so the fit starts at 600 ns. The input steps made the delivering
path's output drift within a phase, which read as a 0.44% settling tail, so the settling
fraction is read only on phases with a steady input (0.041% at tt). The carried output holds
what each phase leaves unsettled, so the model's settle1 is now zero.

**The paths' coupling cancels in band, mostly.** Path B couples more to the other path's latest
decision (path A minus path B -0.27% of a step at tt) and, with the opposite sign, more to the
input that the other path sampled (+0.33%). Together that is the other path's charge x - v,
which the loop keeps small in band: in the model the two terms alone give -57 and -55.5 dBc,
together -69 dBc. The image-relevant difference is therefore the vector sum at 5 MHz of every
term's path difference at its lag, inputs included: 0.052, 0.049 and 0.057% of a DAC step at
tt, ss_cold and ff_hot, with standard errors of 0.005 to 0.008%. In the model these terms alone
give -66.6, -67.8 and -66.7 dBc, and a single term's image follows 20 log10 of half its
difference within 0.4 dB, so the first-order estimate with a further sqrt(2) reads 3 to 5 dB
high. The difference plus two standard errors is 0.063 to 0.072% against the 0.02% that a
-76 dBc coupling image needs (row coupling_bound, in `signoff/pending`), and the image row now
reads -67.9, -64.7 and -64.8 dBc (make model-runs), under the -60 dBc row and over the -70 dBc
stretch row. The first drawn res1 interleaves the two paths' units about one centroid, with
each path's decision-switched Cs1 plates beside the other path's held units, which is where a
redrawn array with a bank a path has to take this.

**The redesigned res1 fits with twice the residual.** With OTA1's cross-coupled pull-up, the
resized bootstrapped switches and a bank a path, the paths' large opposite terms are gone (at
ff_hot behind1_diff 0.388 to -0.021% and other1_diff -0.326 to -0.001% of a DAC step), but the
rms misfit a use grew from 0.045 and 0.024 mV to 0.090 and 0.083 mV at ff_hot (0.076 and
0.069 mV at tt, 0.071 and 0.068 mV at ss_cold), and every standard error grew with it. The
model bench with 48 uses a path (`signoff sim` at each corner, res1 extracted as drawn now)
then read:

| corner | coupling_image_pct | coupling_se_pct | coupling_bound_pct | image_coupling_dbc | image_dbc |
|---|---|---|---|---|---|
| tt | 0.0235 | 0.0139 | 0.0513 | -66.7 | -65.12 |
| ss_cold | 0.0213 | 0.0140 | 0.0493 | -68.9 | -73.52 |
| ff_hot | 0.0230 | 0.0159 | 0.0547 | -65.5 | -64.07 |

We looked for the misfit's cause in the ff_hot run's residuals and found none that a term can
take. The residual does not fall after RST (no trend over 0.6 to 5.4 us), and the output moves by at
most 7 uV over the last 4 ns of a phase, so neither a slow recovery nor incomplete settling
leaves it. The output common mode at the read instant varies by only
0.22 mV rms and shows only clock harmonics, and the residual does not follow it (correlation
0.07). One more column at a time left the residual within 10% of where it was: states,
decisions and inputs of the eight phases before, a memory resonating at 5 MHz, squares and cubes
of the states and inputs, the step from the other path's state, every product of two of these,
and the signs and magnitudes of the states and of the step, as a hysteresis would give. A product that took 24% of the sum of squares with 48 uses took 5% with 96, which is what
a column of noise does. The same deck with reltol 1e-4 (369,351 iterations against 189,698) gave
0.090 and 0.082 mV, so the misfit is the circuit's and not the solver's, and five input levels
instead of three left it at 0.089 and 0.084 mV, so it does not depend on the level. To the fit it
is therefore noise, and the standard errors can only come down with more information a term.

The residual is not random, though. For one pattern it has the same shape at every corner: with
the pattern of seed 1 and 96 uses the residuals at tt and ss_cold correlate at +0.92 and +0.91
(paths A and B), those at tt and ff_hot at -0.99 and those at ss_cold and ff_hot at -0.92, and
the pattern of seed 2 gives +0.89 and +0.94, -0.99 and -0.99, -0.91 and -0.94. It is therefore
a response to the pattern that none of the columns above describes, and its sign at ff_hot is
opposite to that at tt and ss_cold. Its largest values fall on uses with a large charge (x at
-0.8 or -0.4 V with v = +1), but with both signs, and slow one-pole averages of the decisions,
inputs, squared inputs and states (poles 0.8 to 0.995 a phase) do not take it either. The
output common mode swings over 50 to 80 mV within a phase, and its highest and lowest values in
the phase as two more columns take at most 12% of the residual (path B at tt). We have not found
its cause.

The transfer run now steps the input between five levels over the full scale (-0.8, -0.4, 0,
+0.4 and +0.8 V) and gives each path 96 uses (18 to 23 changes each way, and the other path's
latest decision different from the path's own previous one in 43 and 50 uses). The wider input
divides the standard errors of the input-weighted terms (k1, ahead, behind, and the DAC weight
beyond k1) by 1.3 to 1.8, because they are read against the input's spread, and the loop's own
input reaches 0.71 V at -1 dBFS. The two changes alone, each at ff_hot on the same block run:

| transfer run at ff_hot | rms misfit, mV | coupling_se_pct | coupling_bound_pct | iterations | CPU s |
|---|---|---|---|---|---|
| three levels, 48 uses (before) | 0.090, 0.083 | 0.0159 | 0.0547 | 189,698 | 70 |
| three levels, 48 uses, reltol 1e-4 | 0.090, 0.082 | 0.0159 | 0.0557 | 369,351 | 115 |
| five levels, 48 uses | 0.089, 0.084 | 0.0099 | 0.0286 | 190,446 | 63 |
| three levels, 96 uses | 0.092, 0.087 | 0.0111 | 0.0336 | 353,002 | 115 |
| five levels, 96 uses (now) | 0.096, 0.083 | 0.0069 | 0.0183 | 354,577 | 114 |

The model bench with the new run (`signoff sim` at each corner) reads:

| corner | rms misfit, mV | coupling_image_pct | coupling_se_pct | coupling_bound_pct | image_coupling_dbc | image_dbc | transfer iterations |
|---|---|---|---|---|---|---|---|
| tt | 0.084, 0.071 | 0.0024 | 0.0059 | 0.0141 | -78.0 | -82.00 | 364,730 |
| ss_cold | 0.084, 0.064 | 0.0041 | 0.0058 | 0.0158 | -81.6 | -71.84 | 407,823 |
| ff_hot | 0.096, 0.083 | 0.0044 | 0.0069 | 0.0183 | -73.9 | -77.64 | 354,577 |

The run is 10.18 us long, twice the 5.38 us of before, and takes 119, 128 and 114 CPU s at tt,
ss_cold and ff_hot on a host where the bench took 165, 176 and 178 CPU s before and 230, 236
and 224 s now (93, 100 and 102 s of wall time before, 141, 152 and 139 s now, because the
transfer run runs beside the short blocks). The transfer run's time-out is 6,000 s, three times
10.5 times the 180 s that its 407,823 iterations would take on the CI run's host (89 s for
201,408), and the bench keeps its 150 minutes. The next drawn res1 must be judged again with
the same run, because the bound now passes by only 8 to 30%.

**Fit noise moves the image row.** The image row adds each path's fitted terms to three sigma of
capacitor mismatch and the clock's skew as if every fitted difference were real. We split the
row by running the model on each run's own plusargs with one contribution at a time (matched
paths otherwise, `model_run.image_dbc` and `image_either_sign`), and compared the fitted terms'
image with the image of fit noise alone, that is, with each path's terms moved by a draw from
its own fit's covariance about zero (40 draws). The bench now prints the latter as
image_fit_noise_median_dbc and image_fit_noise_p90_dbc. In dBc:

| run | every fitted difference | 3 sigma mismatch | skew | 3 sigma and skew | image row | fit noise alone, median and 90% |
|---|---|---|---|---|---|---|
| tt, 48 uses | -66.8 | -87.8 | -80.0 (+5.67 ps) | -78.6 | -65.12 | -73.4, -68.2 |
| ss_cold, 48 uses | -68.9 | -89.4 | -76.5 (-9.44 ps) | -75.6 | -73.52 | -73.3, -68.1 |
| ff_hot, 48 uses | -65.8 | -87.0 | -79.9 (-5.85 ps) | -79.6 | -64.07 | -71.4, -66.5 |
| tt, 96 uses | -78.0 | -88.9 | -80.6 (+5.67 ps) | -77.3 | -82.00 | -79.5, -73.8 |
| ss_cold, 96 uses | -79.6 | -90.5 | -77.7 (-9.44 ps) | -75.5 | -71.84 | -79.3, -73.9 |
| ff_hot, 96 uses | -75.6 | -86.0 | -82.7 (-5.85 ps) | -79.0 | -77.64 | -77.7, -72.9 |

With 48 uses the fitted terms set the row at tt and ff_hot, and at ss_cold the skew's image
cancelled part of theirs (-68.9 dBc alone, -73.5 dBc together). At every corner they lay inside
what fit noise alone gives, so the model turned fit noise into image. The differences that
carried it were within one or two standard errors of zero. At tt and ff_hot the largest single
one was the carried share of the other path's state (carry1), which alone gave -69.1 and -66.9
dBc (at ff_hot carry1 read 0.00062 and 0.00036, each +-0.00013). The coupling rows' first-order
estimate covers only the terms that act like a DAC weight, which leaves carry, drift and offset
out and is why image_coupling_dbc read 1.5 to 4.2 dB worse than image_coupling_first_order_dbc.
With 96 uses the fitted terms' image lies within 2.1 dB of the fit noise's median at every
corner, so it is still fit noise, only smaller. Against mismatch and skew alone it now takes 4.7
dB off the row at tt and adds 3.6 dB at ss_cold and 1.3 dB at ff_hot, depending on how its phase
falls against the skew's. What the res1 paths really add to the image cannot be told from zero
at this level, and the skew sets the rest (clock_spacing and res1_phase_branches). The Model
section says that the model takes every term with its standard error and does not say how a
difference within it is to be weighed, so the row is still computed as before. The comparison
with the transistor image runs (`make image-compare`) has not been rerun with the redesigned
res1.

**The rows' pass depends on the pattern.** More transfer runs on the same block runs draw the
pattern with seeds 2 and 3 in place of 1 (96 uses, five levels, 356,259 and 355,568 iterations
at ff_hot, 364,996 at tt and 406,681 at ss_cold for seed 2). Their image figures come from the
model on the corner's seed-1 plusargs with res1's terms replaced (`bench.res1_terms`,
`worst_image`, `fit_noise_image`):

| corner, seed | rms misfit, mV | coupling_image_pct | coupling_se_pct | coupling_bound_pct | image_coupling_dbc | image_dbc | fit noise alone, median and 90% |
|---|---|---|---|---|---|---|---|
| ff_hot, 1 | 0.096, 0.083 | 0.0044 | 0.0069 | 0.0183 | -73.9 | -77.64 | -77.7, -72.9 |
| ff_hot, 2 | 0.104, 0.103 | 0.0139 | 0.0092 | 0.0323 | -68.0 | -67.15 | -75.4, -69.0 |
| ff_hot, 3 | 0.086, 0.095 | 0.0065 | 0.0072 | 0.0209 | -83.6 | -76.14 | -77.0, -71.2 |
| tt, 2 | 0.086, 0.086 | 0.0113 | 0.0077 | 0.0267 | -67.9 | -67.24 | -76.8, -71.4 |
| ss_cold, 2 | 0.088, 0.082 | 0.0090 | 0.0080 | 0.0250 | -70.8 | -70.22 | -76.5, -71.3 |

The terms' path differences change sign from seed to seed (behind1_diff -0.036, -0.014 and
+0.002%, other1_diff +0.012, +0.019 and -0.004% of a DAC step), which a real difference would
not do. Because one pattern gives one error shape at every corner, seed 2 reads a large
difference at all three. coupling_se meets its row in every run, but coupling_bound is met only
with seed 1, and the image row spans 10 dB on one circuit (-67.2 to -77.6 dBc at ff_hot). With no real difference the bound reads about 3.3
standard errors on average and 4.2 in one pattern of ten. A pass in nine patterns of ten needs a
standard error near 0.005%, about 250 uses a path and a million iterations at ss_cold, whose
time-out (three times 10.5 times some 460 s on the CI run's host) would not fit the bench's 150
minutes. The bench keeps seed 1, so its pass of coupling_bound and image_stretch at the three
corners is partly the pattern's luck and gives no margin.

**A numpy float read as zero.** The bench read -76.4 dBc for the coupling terms alone while the
same plusargs file gave -66.7 dBc when run alone. numpy 2 prints a float as `np.float64(x)`, which
the model's `%f` reads as zero. `model_run.run` now writes plain floats, and a test guards it.

**The model's image against the transistors.** `make image-transistors` runs the whole macro on
transistors (extracted res1 and comparator, nominal devices) for 2048 decisions after dvalid
with the carrier at 5.01953125 MHz (bin 514, image at bin 510, two bins from 5 MHz at 1024),
and reads tone and image by the joint weighted fit: -68.4, -69.2 and -73.1 dBc at tt, ss_cold
and ff_hot (about 2.15 million iterations a corner). The model on the same records with
matched paths and no noise puts the floor 20 to 25 dB lower, so every reading is judged. The
model without res1's coupling terms read 4.5 to 11.5 dB better than the transistors. With the
terms it reads -66.6, -66.8 and -70.1 dBc, 1.7, 2.4 and 3.0 dB worse, so model and transistors
agree within 3 dB at every corner (`doc/image_transistors.md`, `make image-compare`). The three
transient runs were made once, side by side, by `make image-transistors` on 2026-12-21 (about
1,500 CPU s each on the host of the CI run); their post was rerun on the stored waveforms after
two fields of its record were renamed, and every comparison since is `make image-compare` on
those runs.

**The transistor image on the redesigned res1.** With the cross-coupled OTA, the resized
bootstrapped switch and the compact, shielded res1, `make image-transistors` reads -73.6, -76.9
and -68.0 dBc at tt, ss_cold and ff_hot (2,144,634 to 2,269,531 iterations, 1231 to 1309 CPU s a
corner), against -68.4, -69.2 and -73.1 dBc before. ff_hot misses the -70 dBc stretch row, with
the macro's own P1A to P2A spacing at +12.1 ps, whose image alone is about -74 dBc. The model on
the same records (`make image-compare`) now reads -93.5, -84.0 and -71.4 dBc, 3.4 to 19.9 dB
better than the transistors, where the earlier res1 agreed within 3 dB, because its fitted
coupling terms are now 0.002 to 0.010% of a DAC step and carry no image. The first 1024
decisions read 5 to 6 dB apart from the whole 2048 at tt and ss_cold, so the transistor
readings are not a steady image alone. Measured on the same records with the same weighted
fit, the in-band residual (noise and spurs in 5 MHz +- 50 kHz, tone removed) against the tone
is -63.0, -65.4 and -61.3 dB on transistors and -77.4, -81.1 and -71.0 dB on the model with its
noise estimate. The transistors therefore carry 10 to 16 dB more in-band error than the model,
and the image fit takes part of it. The earlier res1 (commit 675871a) rerun at tt the same way
reads -68.37 dBc of image and -67.8 dB of in-band residual (-66.6 dB in its first 1024
decisions), so that excess was there before and is 4.8 dB larger now. The same run at tt with
reltol 1e-4 (4,449,400 iterations, 2137 CPU s) reads -74.8 dBc of image and -63.5 dB of in-band
residual, so the excess is the circuit's and not the solver's. Its cause is not found. The
transient has no thermal noise. An error that follows the exchange's parity moves the loop's
quantization noise from DC and fs/2 into the band (the Layout part's CIPL entry, where the
transfer fit showed it), and the output-side plate CIPR still sees 1.36 fF from BOTP against
2.33 fF from BOTN. The transfer fit's misfit (0.05 to 0.07 mV a use) leaves little room
for such an error in res1. Two drawings have a transistor image on record, the first one
(-68.4, -69.2 and -73.1 dBc) and this one; the runs of the compact drawing without the shield
were stopped when the CIPL coupling was found. The row is listed as transistor_image in
`signoff/pending`.

**The skew entered the model with the wrong sign.** Path A samples at P2A's falling edge and
path B at P1A's, so a P1A to P2A spacing longer than 50 ns by s puts path B's sample s early,
while the model's skew_s delays path B's sample. The model bench and the agreement run passed
the spacing as the skew. Its sign matters because the skew's image and the paths' coupling
image add or cancel: at ff_hot the transistor run's own +12.6 ps gave -70.1 dBc with the
right sign and the model read 3 dB worse than before. `model_run.skew_from_spacing` now
converts it in one place.

**The clock's skew came from one edge time's mean.** The image row took the mean P1A to P2A
spacing at 1 ns CLK edges, from a deck without the dacdrv, while the clock_spacing row takes the
worst over 0.5, 1 and 2 ns edges. The model bench now runs the clkgen bench's own circuit at
each edge time and measures the spacing the same way, and takes the worst with its sign: +5.6,
-9.2 and -6.0 ps at tt, ss_cold and ff_hot. ngspice stores a measure's result to seven
significant digits, so the clkgen bench's own per-cycle errors can differ from the model
block's by up to 0.5 ps. In the whole macro on transistors the spacing at ff_hot is +12.6 ps
with 0.5 ns edges, against -1.5 ps from the skew block, because the block's phase loads are
equal and the drawn res1's were not. The phases now enter res1 at its axis (Layout part), and
the macro still reads +12.1 ps at ff_hot (see the next entries).

**The skew block's phase loads were estimates.** The clock_skew deck loaded clkgen's outputs
with equal hand estimates (170 fF on P1 and P2, 90 fF on P1A and P2A). The model bench now sums,
when it runs, what the macro puts on each output of clkgen and dacdrv: every capacitor on the
net in the res1 netlist that the bench is given (the extracted wiring, couplings to other nets
included) with the gates on it, res2's gates through its SPICE level and schematic cells, and
the top level's wire estimates. A gate counts 0.95 fF/um (nfet_01v8) or 0.70 fF/um
(pfet_01v8) of width at L 0.15 um, the charge of a rail step at ff_hot, and a longer gate adds
8.3 fF/um² over its extra length. A phase that reaches res1 but meets nothing in it, a missing
port, or anything else on a phase net (a diffusion, a resistor) stops the bench. With the drawn
res1 P1A carries 149.1 fF (73.9 fF of it in res1) and P2A 149.8 fF (74.6 fF), and P1 and P2
232 and 231 fF. The spacing moved by less than 1 ps (ps, worst cycle of each edge time):

| CLK edges | tt, estimates | tt, drawn loads | ff_hot, estimates | ff_hot, drawn loads |
|---|---|---|---|---|
| 0.5 ns | -1.51 | -1.11 | -1.49 | -0.76 |
| 1 ns | +0.86 | +1.03 | -2.95 | -2.56 |
| 2 ns | +5.63 | +6.44 | -5.97 | -5.57 |

The drawn-load figures are the model bench's (`signoff sim` at tt and ff_hot, res1 extracted as
drawn now), and the estimate figures come from its rendered decks run again with the earlier
load lines. The model then reads an image of -68.79 dBc and a peak SNDR of 74.44 dB at tt, and
-64.86 dBc and 72.69 dB at ff_hot. P1A's and P2A's totals differ by only 0.6 fF, so the loads do
not explain the whole macro's +12.6 ps at ff_hot. A track's resistance is not in a
capacitance-only extraction. With the compact res1 the skew block reads +5.8, -8.9 and -5.5 ps
(P1A 116.4 fF, P2A 116.6 fF), and the macro on transistors +1.4, -1.6 and +12.1 ps, so the
difference at ff_hot is still there and is listed as macro_spacing in `signoff/pending`.

**res2's settling was copied from res1's.** Measured in the whole macro with a -6 dBFS carrier
(`res2_settling.sp` in the model bench), res2 leaves 5.1e-5, 2.8e-5 and 1.0e-4 of its step at
tt, ss_cold and ff_hot, against res1's 2.7e-4, 1.4e-4 and 3.9e-5. At ff_hot res2 is the slower
of the two (6.3 ns time constant), so the assumption that its quarter-size capacitors settle it
faster did not hold. The model takes the measured figure.

**The model clipped the OTAs at a typed 0.9 V.** Its peak SNDR at -1 dBFS had |w2| on that clip.
Each OTA's differential output range now comes from a DC sweep in the ota_gain network, where
the incremental gain falls to half its value at zero: 1.36, 1.14 and 1.38 V at tt, ss_cold and
ff_hot (the same for both OTAs, because at DC the capacitive network carries no current). Each
resonator clips at its own OTA's range, and the SNDR peak counts only amplitudes whose states
stay inside. The peak stays at -1 dBFS (74.3, 75.5 and 72.5 dB) with |w2| at 0.97 V at tt. The
range is a DC figure, so the class-AB drive at 5 MHz and the slew within a phase are not in it,
and the settling rows hold those. Every point of the sweep needs dynamic gmin stepping, which
raising itl1 and itl2 did not remove. The curve is smooth and its gain at zero matches
ota_gain's within 0.01 dB.

**States at -3 dBFS.** Over sixteen carrier start phases, with matched paths, the noise on and
no clip, the model's largest |u1| is 0.644, 0.642 and 0.634 V and its largest |w2| 0.592, 0.588
and 0.571 V at tt, ss_cold and ff_hot, against the specification's 0.8 V (rows state_u1_3dbfs
and state_w2_3dbfs).

**DOUT's delay.** The plan put DOUT's change 1.5 to 1.8 ns after each CLK edge. The modulator
runs show 0.77 to 1.11 ns at tt, 1.11 to 3.0 ns at ss_cold and 0.61 to 0.90 ns at ff_hot,
measured from the CLK pin. The controller's constraints now give DOUT a minimum input delay of
0.5 ns and a maximum of 3.5 ns against both CLK edges, and the logic testbench drives its
asymmetric sequence 0.6 ns and 3.0 ns after the edges as well as 1.6 ns. DOUT's hold slack at
the fast corner is 0.67 ns after routing.

**en was not synchronised.** The first controller took en straight into its run condition, so
an asynchronous input reached eight flip-flops, and a restart by en was two cycles shorter than
a release of rst_n. The logic testbench caught it. en now passes the same two-stage
synchroniser as rst_n.
