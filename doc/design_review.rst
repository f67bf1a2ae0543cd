Design review table
===================

The plan was reviewed before design work by reading it against the specification and working
concrete cases through it, again after the first landing (R15 to R24), and after the drawn
core, the model and the controller landed (R25 to R38). Each row below is one
finding, the fix as built, and the test or run that covers it. Status words: *covered* (the named run exists and passes), *open* (the run exists
and the figure is missed, listed in ``signoff/pending``), *not built* (the part or run does not
exist yet, listed in ``signoff/pending``).

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 30 22 10

   * - id
     - severity
     - failing case
     - fix as built
     - test or run
     - status
   * - R1
     - serious
     - With every DAC one phase after its decision, the noise transfer function's denominator is
       palindromic and the loop can't be stable for any coefficients.
     - The decision pipeline in ``dacdrv`` feeds Cd2 with v[n-2] and the shared Cs1 with v[n-3].
       The loop model derives the equations from the switch schedule and checks the poles.
     - ``tests/test_loop.py`` (equations, poles inside the unit circle, single-delay DACs caught
       unstable, behavioural SQNR at -3 dBFS of at least 75 dB); ``clkgen`` bench
       ``dac_order_errors`` (each enable against the decision two and three phases earlier);
       ``modulator`` at tt
     - covered
   * - R2
     - serious
     - Cs1/Ci1 = 0.5 puts u1 at 1.22 V differential at -3 dBFS and clipping drops SQNR to 48 dB.
     - k1 = 0.25 (Cs1 5 units, Ci1 20 units a side a path).
     - ``model/loop.py`` prints peak abs(u1) and abs(w2) at -3 dBFS; the ``modulator`` bench prints
       ``peak_u1_v`` and ``peak_w2_v`` at -6 dBFS
     - covered
   * - R3
     - moderate
     - Kaiser leakage caps a band-minus-tone SNDR near 55 dB.
     - The tone is removed by a least-squares fit, weighted by the same window (R25), before
       windowing (``measure/spectrum.py``).
     - ``tests/test_spectrum.py``: 75 dB reads 75 +- 0.5 dB, doubled noise 72 +- 0.5 dB
     - covered
   * - R4
     - serious
     - A standard PMOS pair leaves the tail in triode at ss_cold.
     - pfet_01v8_lvt pair with its n-well on the tail node, VCMI 0.35 V.
     - ``ota_loop`` prints ``tail_headroom_v`` at every corner; ``supply_ripple``
     - covered
   * - R5
     - serious
     - No transmission gate has overdrive near 0.9 V at ss_cold.
     - Bootstrapped NMOS switches on every node at or near VCM: input sampling, the integrating
       pairs' output plates, their reset to VCM, and the Cs2 and Cd2 bottom plates. Plain NMOS at
       VCMI and VREFN, PMOS at VREFP.
     - ``switch`` bench: ``ron_spread`` from 0.4 to 1.4 V (project row, at most 2);
       ``resonator_step`` at ss_cold
     - covered
   * - R6
     - serious
     - A unity-gain reset cuts off the PMOS pair and leaves the loop open for microseconds.
     - RST clears each path's integrating pair only while that path is idle (RSTA in P2, RSTB in
       P1), so each OTA stays in a closed loop through the other path's pair at VCMI and VCM.
       RST is held through the supply ramp.
     - ``startup`` bench: ``settle_us`` and ``in_cm_err_mv`` after release (project row, 50 mV)
     - covered
   * - R7
     - serious
     - A receiver threshold fixed inside the macro turns CLK edge time into sampling skew.
     - AC-coupled receiver biased from a matched replica inverter with input and output shorted;
       equal gate counts to P1A and P2A.
     - ``clkgen`` bench: ``spacing_err_ps`` with 0.5, 1 and 2 ns edges (project row, 20 ps)
     - covered
   * - R8
     - moderate
     - A 16 us record ends before 256 valid samples.
     - The 256 samples are keyed on the controller's dvalid: the post takes the pairs of the
       first 128 rising CLK edges with dvalid high and checks them one for one against DOUT at
       the strobes. The record ends 0.3 us after its last decision.
     - ``tests/test_modulator_post.py`` (a short valid record, dvalid dropping, early dvalid, a
       flipped or swapped pair all fail); ``modulator`` prints ``samples``
     - covered
   * - R9
     - serious
     - The phase margin was set at a feedback factor of 0.4, and a unity-gain reset gave 42 deg.
     - Designed at the delivery-phase feedback factor with transistor switches in the loop; the
       reset keeps the normal feedback network.
     - ``ota_loop``: ``pm_dm_deg``, ``pm_cm_deg`` and ``pm_rst_deg`` at every corner
     - covered
   * - R10
     - moderate
     - The half-period budget overflowed and the path-exchange jump was larger than planned.
     - DAC level known a phase ahead; class-AB output stage.
     - ``resonator_step``: ``settle_ns`` and the preset jump case ``settle_jump_ns``
     - covered
   * - R11
     - moderate
     - Thermal noise was counted at 5 kT/C per sample instead of about 7.
     - Cs1 0.6 pF a side a path; thermal budget -87 dBFS in the loop model. The model bench
       estimates the noise from res1's ``.noise`` (noise frozen on Ci1 and on Cs1, referred to
       the input) and adds it per sample with a fixed seed.
     - ``model`` bench: ``noise_inband_estimate_dbfs`` -83.9 (tt), -86.1 (ss_cold), -82.2 dBFS
       (ff_hot) with OTA1 redesigned and Ci1's charge read across its plates (CI run), within
       the -82 dBFS that the 76 dB stretch row needs; the peak SNDR is 79.1 to 81.3 dB
     - covered for the stretch row; the plan's -87 dBFS budget is 1 to 5 dB away
   * - R12
     - moderate
     - The modulator and start-up runs leave CI no headroom.
     - KLU on the long transients; the record ends 0.2 us after the last decision; the
       modulator at a 0.3 ns step (the tone error within 0.0024 dB from 0.1 to 0.4 ns at tt);
       res2's switches to VCM on four shared boosted lines (72 fewer transistors);
       configurations side by side, the block ones on one core each; 1 us CPU probe
       (``cpu_probe`` bench); CPU seconds printed per bench.
     - ``cpu_probe`` (``make cpu-probe``) and the CPU line of every bench, printed by CI
     - open: one modulator corner takes 2408 to 2551 CPU s against 12 minutes (CI runs on
       e93ad81 and 959f7d3, 47 and 49 minutes in all); a host 2.5 times slower would need
       about 116 to 122 minutes, at CI's limit of 120
   * - R13
     - minor
     - Reconnecting the integrating pair the same way each time gives notches at DC and fs/2.
     - The divide-by-2 in ``clkgen`` selects the straight and crossed connections (P1S/P1X,
       P2S/P2X).
     - ``tests/test_loop.py`` (impulse alternates sign every two samples); ``resonator_step``
       ``exchange_err_v`` (each end-of-phase value against -u1[n-2] + q with constant input,
       project row, 10 mV)
     - covered
   * - R14
     - moderate
     - Many coefficient sets that look good at -3 dBFS collapse near -6 dBFS.
     - Coefficients chosen from a sweep from -60 to -1 dBFS with thermal noise, in the band
       5 MHz +- 50 kHz.
     - ``model/loop.py --search``; the chosen set has no hole near full scale, and every
       unit-ratio set shows an idle-tone dip near -35 dBFS (31.2 dB against 43.0 dB at
       -40 dBFS), which stays listed
     - open
   * - C1
     - serious
     - A receiver biased from its own output slices at VDD/2, not at its trip point, so the skew
       it should remove remains.
     - The bias comes from a matched replica inverter with input and output shorted.
     - ``clkgen`` bench ``spacing_err_ps`` at every corner
     - covered
   * - C2
     - moderate
     - The time order of the two bits in ``dout[1:0]`` is not defined, and a swap mirrors the
       spectrum about fs/4 while every row still passes.
     - Rule for the controller: ``dout[1]`` holds the earlier decision (captured on the falling
       CLK edge) and ``dout[0]`` the later one (captured on the rising edge); the logic bench must
       check it with an asymmetric known sequence.
     - ``logic`` bench (``tests/logic/ctrl_bench.sv``): every pair against the model's own
       decisions, and an asymmetric driven sequence (1, 1, 1, 0, 1, 0, 0, 0) at 0.6, 1.6 and
       3.0 ns after the edges; the planted fault ``ctrl_dout_swap`` gives 127 failures
     - covered
   * - R15
     - serious
     - The SNDR band was centred on the test tone, 11 bins above 5 MHz, where the shaped noise
       rises, so the loop model read 76.6 dB at -3 dBFS instead of 80.8 dB.
     - ``sndr_db`` always integrates 5 MHz +- 50 kHz, apart from the fit frequency. The
       coefficient search and the low-level sweep were rerun: k1 0.25, c1 0.6, a2 0.4 still ranked
       first, 80.8 dB SQNR and 78.9 dB SNDR (-87 dBFS thermal) at -3 dBFS. With the weighted fit
       (R25) it is fourth, 0.23 dB behind the first.
     - ``tests/test_spectrum.py``: an off-centre tone over shaped noise of known in-band power
       reads 78 +- 0.5 dB and a band centred on the tone reads under 70 dB; doubled noise reads
       3 dB lower; ``make model``
     - covered
   * - R16
     - serious
     - CLK duty error passes through the receiver one for one, so 0.1% of duty gives about
       100 ps of sampling skew, an image over the -60 dBc budget.
     - Nothing changed in the design. The ``clkgen`` bench measures the sensitivity, and the
       datasheet will state the duty limit from it.
     - ``clkgen`` prints ``duty_sens_ps_per_0p1pct``: -97.8 ps (tt), -97.8 ps (ss_cold),
       -98.3 ps (ff_hot), so the 30 ps share allows about +-0.03% of duty
     - covered: the datasheet states the limit and plots the image against duty
       (``make sweep-image``); with res1's coupling terms in the model the limit is +-0.02%
   * - R17
     - serious
     - An .ac of res1 held in its integrating phase with floating nodes converged at a false
       operating point and read the supply rejection 12 to 37 dB too good.
     - ``supply_ripple`` and ``ota_loop`` instantiate the real resonator cells, hold every
       floating node at its charged level through 10 Mohm (1 Gohm let the bootstrap
       capacitors sag at ff_hot) by its flattened name (schematic and extracted forms), print their operating-point check and void the figure when it fails.
     - ``supply_ripple`` and ``ota_loop`` at every corner
     - covered (``supply_rejection`` itself is open, see ``signoff/pending``)
   * - R18
     - serious
     - The model's tone and the transistors' must come from one bench at the same corner.
     - The modulator stays a plain deck. Its post runs the model with the capacitor ratios of
       the corner's netlist, VREFP - VREFN and the P1A to P2A spacing from its own waveforms,
       and each resonator's kept charge fitted to its own end-of-phase states, because the
       model shows that the leak moves the -6 dBFS tone by 0.06 to 0.15 dB, over the 0.05 dB
       allowed for a parameter left nominal (noise and comparator stay under 0.004 dB).
     - ``make model-sensitivity`` (``doc/sweeps/model_sensitivity.md``); ``modulator`` prints
       ``agree_db`` at every corner
     - covered
   * - R19
     - moderate
     - A bank written with m and no mult draws one unit's sigma in the combined models.
     - Every bank is the project symbol ``mimbank``, which writes mult equal to m.
     - ``cap_bank`` with 30 seeds at tt: Cs1 (5 units) 0.031%, Ci1 (20 units) 0.0137%, the same
       20 units without mult 0.059%; ``tests/test_capacitor_units.py``; the ``model`` bench
       samples the extracted res1's 100 units at 40 seeds (three sigma of the path difference
       in k1 0.081 to 0.083%) and adds it in the worse sign to each path's fitted terms for the
       image row (-67.9, -64.7 and -64.8 dBc, ``make model-runs``)
     - covered
   * - R20
     - minor
     - The cell-wide wiring figure can't be held against 30 fF a virtual ground and 60 fF an
       output.
     - ``tools/net_caps.py`` sums the extracted capacitance per net.
     - ``tools/net_caps.py`` on the netlist of ``signoff run signoff/res1.toml``, with the drawn
       budget beside each net; design notes
     - covered: the compact res1 carries 77.3 to 79.8 fF a virtual ground with its delivery
       plates and 112.9 to 113.1 fF an output, against 80 and 120 fF (first drawing 300 and
       321 fF); ``ota_loop`` carries 80 and 114 fF
   * - R21
     - moderate
     - The common-mode phase margin came from a DC-ratio scaling, not from a broken loop.
     - The M6B gates are the ota's own port CMG, joined to CMC one level up; ``ota_loop`` breaks the loop there with a Tian probe, the SC CMFB capacitors in place.
     - ``ota_loop`` at every corner
     - covered: 63.1 deg at ss_cold, crossovers 7.7 to 10.4 MHz
   * - R22
     - moderate
     - The loop model had no finite-gain leak, so the SNDR margin at ff_hot was unknown.
     - ``model/loop.py`` keeps 1/(1 + 1/(A beta)) of each path's charge a use, from the DC gain
       and feedback factor of each corner.
     - ``make model``: peak SNDR 79.6 (tt), 79.3 (ss_cold) and 79.2 dB (ff_hot) with each
       corner's gain (median over sixteen start phases); ``tests/test_loop.py`` (known leak
       factor, a 20 dB OTA loses over 10 dB); the ``model`` bench takes the leak from each
       corner's gain and feedback factor with the estimated noise and reads 74.3, 75.5 and
       72.5 dB
     - covered
   * - R23
     - minor
     - DOUT's hold margin at the controller is only the 1.5 ns after each CLK edge.
     - The modulator runs show DOUT changing 0.61 ns (ff_hot) to 3.0 ns (ss_cold) after each CLK
       edge, not 1.5 to 1.8 ns. The constraints give DOUT a minimum input delay of 0.5 ns and a
       maximum of 3.5 ns against both CLK edges.
     - ``flow`` bench: hold slack 0.223 ns worst (an internal path at the fast corner), DOUT's
       own 0.669 ns; the logic bench's sequence at 0.6 ns
     - covered
   * - R24
     - moderate
     - The OTAs' output common mode follows VDDA at 1.39 V/V at 5 MHz.
     - Each pull-up M7 is a mirror of a PMOS diode referenced to VDDA, fed by an NMOS whose gate
       is the other side's first-stage output, so the pull-up's gate-source voltage no longer
       carries the ripple and the first stage's common mode cancels at the output. The
       level-shift capacitors and their bias are gone, and the stage was rebalanced for a stable
       common-mode loop (design notes).
     - project row ``ota_supply_cm_gain`` (``supply_ripple.cm_gain_db``, worse OTA, at most
       -10 dB) at every corner and at the crossings (``make crossings``)
     - covered: -21.9 dB (tt), -16.1 dB (ss_cold), -23.3 dB (ff_hot) with the extracted res1
       (CI run); -15.3 dB at worst over the crossings
   * - R25
     - serious
     - The unweighted tone fit is a rectangular window. The loop's out-of-band noise leaks into it
       through the record's ends, and the loop model at -6 dBFS read 60.1 to 60.3 dB at four of
       sixteen start phases against 78.5 to 82.4 dB at the others.
     - The fit is weighted by the spectrum's Kaiser window, and one fit serves the SNDR, the tone
       error, the agreement and the image. The coefficient search, the loop model's sweeps, the
       model bench and the sweeps were rerun.
     - ``tests/test_spectrum.py`` (sixteen start phases with -87 dBFS within 3 dB of their median,
       none of the noiseless ones low, a known SNDR within 0.5 dB with and without a flipped end
       bit, the unweighted fit failing the same cases); ``make model`` (the -35 dBFS dip gone, the
       256-decision tone's scatter 0.134 dB unweighted against 0.006 dB weighted)
     - covered; the noiseless sixteen phases miss the 3 dB spread by 0.7 dB at two phases and the
       search ranks another set first by 0.2 dB, both listed misses in ``signoff/pending``
   * - R26
     - serious
     - The transfer run's crosstalk term rests on one use a path and never reaches the model; the
       transistors' image is 2 to 5 dB worse than the model's.
     - The transfer run gives each path 96 uses over five input levels, with changes in both
       directions and the other path's decision apart from its own previous one; the fit gives
       every term a path with its standard error, and the model takes them all. ``make
       image-transistors`` measures the image on the whole macro on transistors and runs the
       model on the same records.
     - ``model`` bench (terms and standard errors at every corner); ``doc/image_transistors.md``
     - open: on the redesigned res1 the transistors read -73.6, -76.9 and -68.0 dBc and the model
       3.4 to 19.9 dB better on the same records, which also carry 10 to 16 dB more in-band noise
       on transistors than on the model; the earlier res1 agreed within 3 dB
       (``signoff/pending``)
   * - R27
     - moderate
     - The sampling phases reach the two paths of the drawn res1 over unequal tracks, and the
       skew run uses equal phase loads.
     - The compact res1 takes P1A, P2A and the main phases in at its axis and draws them
       symmetric about it. ``tools/branch_caps.py`` cuts a copy of the layout at the axis and
       extracts each half. The model's skew block loads each clkgen output with the
       capacitance that the extracted res1 netlist, res2's gates and the top-level estimates
       put on it.
     - ``tools/branch_caps.py`` (design notes); the ``model`` bench prints the loads it puts on
       P1A and P2A
     - covered: P1A's halves 13.0 and 13.0 fF, P2A's 13.1 and 13.1 fF (within 0.2%). Extraction
       is capacitance only, so a track's resistance still can't show as skew
   * - R28
     - moderate
     - Seven rows a path for five unknowns let the k1 difference trade against the crosstalk and
       the offsets.
     - As R26, and each path's fitted k1 is printed beside its extracted plate capacitances. The
       k1 difference was the coupling terms: it is now -0.006, -0.004 and -0.058%.
     - ``model`` bench: ``k1_a_fit_vs_netlist_pct`` (-0.21% at tt, the OTA's finite gain) and the
       standard errors
     - covered
   * - R29
     - moderate
     - The path-exchange jump in ``resonator_step`` is preset to 0.8 V, but real exchanges reach
       about 1.4 V.
     - ``resonator_step`` builds a 1.4 V exchange with the fs/4 decision pattern, holds the
       following phase for three half periods and judges settling to 0.1% against its final
       value.
     - project rows ``exchange_settling`` (at most 40 ns) and ``exchange_jump`` (at least
       1.35 V) on ``resonator_step`` at ss_cold
     - covered: 1.400 V settling in 35.2 ns on the extracted res1 (CI run)
   * - R30
     - moderate
     - The model clips the OTAs at a typed 0.9 V, and its peak SNDR sits on that clip.
     - An OTA swing block gives each OTA's range (1.36, 1.14 and 1.38 V); each resonator clips at
       its own, and the peak counts only amplitudes whose states stay inside.
     - ``model`` bench (``ota_swing.sp``); ``tests/test_blocks.py``, ``tests/test_model.py``
     - covered
   * - R31
     - minor
     - The image row's skew is the mean spacing at 1 ns edges, not the worst over 0.5 to 2 ns.
     - The skew block runs the clkgen bench's circuit at each edge time and takes the worst with
       its sign (+5.6, -9.2 and -6.0 ps); its sign now enters the model as path B's delay, which
       is minus the P1A to P2A spacing error.
     - ``model`` bench; ``doc/image_transistors.md`` (the sign)
     - covered
   * - R32
     - serious
     - The supply rejection misses on the extracted res1 after three attempts.
     - The output stage of R24 and the compact floorplan of R36.
     - ``supply_ripple`` and ``res1_ripple`` at every corner, worst of 20 samples; ``make
       crossings``
     - covered: 68.2 dB at tt (CI run), 64.7 and 60.8 dB at ss_cold and ff_hot (``signoff
       sim`` on the same commit) with the extracted res1, 60.4 dB worst for res1 alone, 57.8 dB
       worst over the crossings
   * - R33
     - serious
     - CLK's duty error passes one for one to the sampling spacing, so the datasheet's duty limit
       is about 0.03%, and with the coupling terms now 0.02%.
     - The 20 MHz clock mode divided inside is not built yet.
     - the clkgen bench at 40, 50 and 60% duty in that mode
     - not built (``clock_mode_divided``)
   * - R34
     - serious
     - A transistor image run with the carrier four bins from 5 MHz at 1024 decisions has a floor
       near -78 dBc.
     - The carrier sits at bin 514 of 2048 (two bins from 5 MHz at 1024); the model prints the
       floor of the same record with matched paths and no noise, and only an image 10 dB above it
       is judged.
     - ``doc/image_transistors.md``: floors -86 to -99 dBc, every reading judged
     - covered
   * - R35
     - serious
     - A bound relative to the standard errors passes a poor fit.
     - Absolute rows: the paths' coupling difference at 5 MHz plus two standard errors at most
       0.02% of a DAC step, and its standard error at most 0.01%.
     - project rows ``coupling_bound`` and ``coupling_se`` on the ``model`` bench
     - open: the bound reads 0.016, 0.011 and 0.021% at tt, ss_cold and ff_hot (CI run), missed
       at ff_hot by 0.001%; the standard error 0.005 to 0.006% is met (``signoff/pending``)
   * - R36
     - serious
     - Interleaving the paths in one array puts each path's decision-switched plates beside the
       other path's held units, and the wiring budget left out the delivery plates.
     - A bank a path, mirrored about the axis with a grounded dummy row, and one budget of 80 fF a
       virtual ground with its delivery plates and 120 fF an output, drawn in ``layout/res1.tcl``
       (480 x 264 um).
     - the extracted per-net figures (R20); ``coupling_bound``
     - covered for the wiring; the paths' opposite coupling terms of the first drawing (0.39 and
       -0.33% of a DAC step) fell to 0.02% and below
   * - R37
     - serious
     - Timing the controller only in a 20 MHz mode would drop the falling-edge hold check.
     - Comes with the clock mode.
     - the flow in both modes
     - not built (``clock_mode_divided``)
   * - R38
     - moderate
     - A redesign leaves the crossings describing circuits that no longer exist.
     - The crossings are rerun after each redesign. After the OTA, bootsw and res1 layout
       redesign every bench of ``doc/crossings.md`` was rerun.
     - ``make crossings`` (``doc/crossings.md``)
     - covered: no row missed at any crossing
   * - R39
     - serious
     - The model's SNDR read as the macro's, ff_hot's DOUT delay as the minimum, -1 dBFS as safe on
       transistors.
     - Narrowed to what ran.
     - ``make image-transistors``
     - open (``transistor_sndr``); DOUT at ff, -40 C and -1 dBFS on transistors unmeasured
