Design review
=============

The plan was read against the specification apart from its design, one kind of failure at
a time, by working concrete cases by hand (headroom, range, stability and start-up at the
worst corner, budgets and run time). Nothing was simulated in the review itself. The table
keeps each finding with its fix and the run that covers it. A second reading of the plan
gave rows 14 to 18. The fix column says where each one stands today. Rows 19 to 23 review
the move of VCTRL to the varactor gates, and rows 24 to 32 the tank budget that the drawn
blocks forced.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - A ladder hung across VDD moves every tap by 10 % over the supply range, and the
       pfet_01v8 knee drifts with temperature. Three fixed taps then give a Kvco ratio of
       about 1.8 at the worst corner.
     - high
     - The wells now sit on the taps of jacl_ladder, a reference of its own. A pnp emitter
       anchor that falls 1.7 mV/K sets the base of every tap, and a bandgap-style current
       through res_high_po sets the offsets, so the spacing holds over supply, process and
       the resistor corner (ladder bench).
     - kvco_ratio at every corner; ladder bench; C-V table at ss, tt and ff, -40, 27 and
       125 C
   * - 2
     - The tied pfet's C-V is U-shaped. A pair whose flat region is narrower than the control
       range plus its gate swing reverses slope inside the range when hot.
     - high
     - All three pairs use the accumulation knee with L = 0.5 um, and the gates sit on
       VCTRL, so the inversion edge of the top-tap pair acts below the range (rows 19 to 23).
     - kvco_ratio at ss_hot; foldback
   * - 3
     - Kvco is (f/2C) dC/dV, so a flat dC/dV over the band already gives a ratio of 1.2.
     - high
     - tools/tuning_fit.py chooses the taps, pair weights and Cc for flat df/dV from the
       C-V table, and the pairs were then checked on the whole circuit.
     - kvco_ratio_stretch at tt; kvco_ratio
   * - 4
     - At ss, -40 C and 1.62 V the lvt thresholds leave no headroom for the tail, which drops
       into triode and lowers the loop gain.
     - high
     - NMOS pair at L = 0.3 um, PMOS pair with its n-well on the tail node, tail at
       2.5 uA/um and L = 0.25 um. The tail Vds and the loop gain are printed at every corner.
       The tail now runs at about 4.4 mA for the 1.97 nH coil (row 27), with 184 mV across
       it at ss_cold.
     - core bench (loop_gain, tail_vds_mv); startup at ss_cold
   * - 5
     - A tail reference made from VDD minus a Vsg gives half the current at ss_cold and 1.4
       times at ff_cold, which moves amplitude, buffer swing and gate swing.
     - high
     - One constant-gm reference on res_high_po with cascodes feeds tail, ladder, buffer and
       prescaler. Its current still follows mobility (67 uA against 100 uA at ss_cold).
     - bias_startup; buffer_swing at ss_cold; normal at every corner
   * - 6
     - A plain self-biased inverter has no gain at ss_cold because its threshold sum exceeds
       the supply, so the TSPC gets no clock.
     - high
     - Split-gate squarer with a current-biased pfet gate, and a split-gate restoring
       inverter.
     - prescaler_alone and squarer_stability at every corner; squarer_startup
   * - 7
     - The tank common mode drops when the oscillation builds and reaches the varactor gates
       through Cc. A short run then reads the frequency several MHz high.
     - high
     - Every whole-circuit bench waits for the gates and the ladder to settle and checks that
       the two halves of its window agree within 0.02 %.
     - normal, testmode, trim; the period tests in tests/test_measure.py
   * - 8
     - The lvt pairs are wide, and the core capacitance exceeds the first split of the tank
       budget, which pulls code 4 below the band.
     - medium
     - The core is drawn and simulated extracted. The coil is 1.97 nH (row 24) and the
       centring cap is sized last.
     - function_typical
   * - 9
     - The core's large-signal capacitance differs from its operating-point value and moves
       with amplitude, so a fixed value cannot hold the model within 0.5 %.
     - medium
     - The model takes Gm(A), C(A) and the odd harmonics from driven transients of the core
       on the coil at three amplitudes, and the array's C-V from .ac, averaged over each
       pair's gate swing through its Cc. It agrees with the transistors within 0.39 % at
       every corner (model bench).
     - model_frequency at every corner
   * - 10
     - The run-time estimate counted only the trim bench, and the test-mode run was shorter
       than the settling limit.
     - medium
     - Trim in two transients a corner (the band codes split over two processes), a 700 ns
       test-mode run, faults aimed at short benches.
     - CI wall time in doc/ci.rst
   * - 11
     - Above about 1.5 V of control the lowest pair reaches inversion and the frequency
       falls, so a loop that passes the peak is pumped to the rail.
     - medium
     - Superseded by the move of VCTRL to the gates: every pair saturates in accumulation
       at the top of the range, and the fold-back now lies below it (row 23).
     - foldback
   * - 12
     - Off bank switch nodes held at VDD swing above the supply across the off switch oxide.
     - medium
     - Off switch nodes are held at VDD/2 through res_high_po dividers driven from the
       code. The on gates are driven from 0.96 VDD through 60 kohm, so that the gate follows
       the start-up common-mode step.
     - oxide_stress at every corner; bank_oxide
   * - 13
     - At cap high the band step grows to 47 MHz, so each side of 0.9 V needs 65 MHz after
       trim.
     - low
     - Tuning range sized for about 90 MHz each side at tt.
     - band_low and band_high at the slow corners
   * - 14
     - A part is trimmed once at one temperature, but the trim bench trims again at each
       corner, so drift after trim is never seen.
     - high
     - The frozen bench trims each process at 27 C and 1.8 V, keeps the code and sweeps at
       the corner. A block split showed the PMOS pair's gate charge as most of the drift, and
       the narrower pair halved it to about -0.44 MHz/K at ss. frozen_fmin and frozen_fmax
       are within a few MHz and stand in signoff/pending after three attempts (row 32).
     - frozen_fmin and frozen_fmax (pending)
   * - 15
     - The reference noise moves all three taps together through the whole Kvco, and alone
       can reach the phase-noise limit.
     - high
     - The model's frequency noise comes from one .noise run of the ladder and the array
       whose output is the sum of each pair's Kvco times its gate less its tap, so common and
       separate tap noise and every Rb count with their correlation. Each tap's own noise
       sets the estimate, which misses the limit (signoff/pending).
     - phase_noise (missed); ladder bench tap_noise_nv and vbN_noise_nv
   * - 16
     - With a 0.85 V tank swing the low-tap pair sees its gate reach the inversion edge at
       1.4 V control, more so when hot.
     - high
     - Closed by the move of VCTRL to the gates. The top-tap pair's inversion edge now acts
       below 0.4 V of control.
     - kvco_ratio at ss_hot; foldback
   * - 17
     - With VCTRL at VDD at power-up, the frequency can sit past the tuning peak and the loop
       drives VCTRL further up, so it never locks.
     - medium
     - Replaced by row 23. The port table states the 0 to 1.6 V range that the
       synthesizer must clamp, and f at 0 V lies above the band.
     - foldback
   * - 18
     - The counter can miss the TEST edge when CLK_REF stops between measurements, and it
       counts before the oscillator runs when TEST rises before EN.
     - high
     - The counter is held in asynchronous reset while RST_N, EN or TEST is low and released
       on CLK_REF, and its 16-cycle settling wait counts from the release.
     - counter bench (CLK_REF stopped between measurements, TEST before EN, reset in the
       gate); counter_reset

Resonator change
----------------

A reviewer who had no part in the change read the move of VCTRL to the varactor gates (wells
on the ladder taps) against the specification and the first schematic, and worked each case
by hand.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 19
     - With VCTRL at 1.98 V the lowest-tap pair has 1.88 V from gate to well, and its 0.35 V
       gate swing takes the oxide to 2.23 V.
     - high
     - VCTRL is allowed 0 to 1.6 V, and the synthesizer clamps it there. The trim sweep runs
       from 1.6 V down to 0 V and reports the largest gate-to-well voltage.
     - oxide_stress_tuning at every corner
   * - 20
     - One string fed by one current scales every tap together, but each tap must shift by
       the same -1.7 mV/K, and VB1 would have to go below VSS at 125 C.
     - high
     - jacl_ladder sets the spacing with a temperature-stable current through res_high_po and
       stands the string on a pnp emitter anchor. VB1 is 0.225 V at 27 C and stays above
       40 mV at 125 C.
     - kvco_ratio at every corner; ladder bench; the crossings
   * - 21
     - A code trimmed at 27 C and 1.8 V can sit half a step low, and the drift of a frozen
       code over temperature and supply then takes f(0.4 V) below 2.4835 GHz.
     - high
     - The drift was larger than this review expected (row 32). With the narrower PMOS pair
       it is about half, and the frozen-trim rows miss by a few MHz (signoff/pending).
     - frozen_fmin and frozen_fmax (pending)
   * - 22
     - VCTRL drives six gates of Cc + Cv behind Rb, which the loop filter's last capacitor must
       count.
     - medium
     - The port table gives the load (about 19.4 pF behind 0.45 kohm). The benches wait 200 ns
       after start and 120 ns after each step.
     - settling check of every whole-circuit bench
   * - 23
     - The ratio and the peak row assumed a rising curve, and nothing measured the fold-back
       that now lies below the range.
     - medium
     - The ratio is taken on the slope's magnitude and fails on a mixed sign (tests on falling
       curves in both orders). The foldback row holds f at 0 V control above 2.4835 GHz in
       the trimmed band.
     - kvco_ratio; foldback; tests/test_measure.py

Tank budget change
------------------

The drawn core and varactor added about 250 fF across the tank, and the band step had to
grow to hold the spread of the corners. The change to the coil, the tail current and the
bank was reviewed by a reader with no part in it, who worked each case by hand from the kit's
tables and the whole-circuit figures. The review was given a 2.4 nH coil and a 2.8 mA tail,
and its findings, with the drawn bank and the amplitude's pull on the frequency, moved the
design to 1.97 nH and a 51:1 tail mirror.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 24
     - With the larger band unit and the drawn core, band code 4 at tt falls to about
       2.30 GHz at 2.4 nH, outside the band.
     - high
     - The unit is sized by area (9.4 um side, 12 switch fingers), the coil is 1.97 nH and the
       centring cap is at its smallest. Code 4 at tt lands at 2.447 GHz in the normal bench.
     - function_typical; normal at tt
   * - 25
     - At ff devices, 125 C and 1.62 V even code 0 could not reach 2.442 GHz with less room in
       the tank.
     - high
     - The lower coil leaves code 0 above 2.442 GHz there, so the trim picks a code of 1 or
       more.
     - the crossings; trim at every corner
   * - 26
     - Half a larger step eats the tuning margin on each side of 0.9 V.
     - medium
     - The step is 34 to 45 MHz at tt, and each side of 0.9 V covers 67 to 86 MHz after trim,
       so 41.5 MHz plus half a step fits at every corner.
     - band_low and band_high
   * - 27
     - The loop gain at ss_hot falls below 2.5 with the lower coil, because gm grows only as
       about I^0.6.
     - medium
     - The tail mirror goes from 25:1 to 51:1 at L = 0.25 um (4.4 mA at tt in the core bench),
       with the bias reference left at four units so that its start-up is not slowed. The
       loop gain at ss_hot is 2.65.
     - core_loop_gain at ss_hot; bias_startup
   * - 28
     - The code-7 window at ss_hot holds fewer than 20 cycles in a 10 ns half.
     - medium
     - Each half of the trim window is now 12 ns.
     - trim at ss_hot
   * - 29
     - The new reference has no start-up row, and a tap that rises slowly with VCTRL at 1.6 V
       could stress the low-tap pair at start.
     - medium
     - jacl_ladder has a start-up kick and reaches its taps within about 0.5 us of EN, and the
       trim sweep starts the oscillation with VCTRL at 1.6 V. The enable bench starts the
       whole circuit from EN with VCTRL at 1.6 V and shows the case: 2.14 to 2.30 V over the
       corners, because VB3 takes about 235 ns to rise while the tank is at full swing after
       50 ns. Not mended yet (signoff/pending).
     - oxide_at_enable (missed); ladder bench settle_ns; oxide_stress_tuning
   * - 30
     - The VCTRL load in the port table is too small (17.7 pF at cap high, not 12.7 pF).
     - low
     - Port table corrected, waits taken from 40 ns.
     - settling check of every whole-circuit bench
   * - 31
     - The tap resistance and bypass are not sized for noise, and the taps alone could reach
       -107 dBc/Hz at 1 MHz.
     - low
     - Open. A 0.8 Mohm filter at each pin met the budget but let every well follow the VCTRL
       steps for microseconds, which halved Kvco. The pins now have 5 kohm and about 2 pF, and
       the common noise is printed against its budget.
     - ladder bench tap_noise_nv; phase_noise (pending)
   * - 32
     - The frozen-trim figures given to the review came from two different trials, and the
       frozen rows would block a release.
     - low
     - The drift was measured again on the design as built (frozen bench) and split by block.
       The frozen rows stay listed with their figures and three attempts: taps that track the
       knee, a 1.45 to 1.7 times higher Kvco (not taken) and the narrower PMOS pair (taken).
     - frozen bench

Ladder noise and counter change
-------------------------------

The ladder's noise cut (about six times the ladder's current), the counter inside the top
under d_cosim, the model and the mixed test-path run were read against the specification and
the plan by a reviewer with no part in them, after they were made. The reviewer worked each
case by hand from the netlists, the kit's models and the recorded figures, and ran no
simulation.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 33
     - Phase noise at ss_hot and 0.4 V is -103.8 dBc/Hz against -106, and the ladder gives
       about -104.0 of it. Scaling the whole ladder by two in impedance (devices, pnps and caps
       doubled, resistors halved) keeps every time constant and lowers its noise by 3 dB, to
       about -106.6 dBc/Hz in all, for about 14.2 mW at tt against 16 mW.
     - high
     - Not taken. It buys 3 dB on an estimate that missed the tail term, for most of the power
       margin. Filters on each tap pin and on the tail gate (rows 37 and 39) cut the taps and
       the tail far more, and the ladder's current fell instead. The model bench gives
       -114.2 dBc/Hz at ss_hot (run of 279a267).
     - phase_noise; power; the ladder rows at every corner
   * - 34
     - The changed ladder had not been run at the crossings, where the first ladder's VB1 margin
       was lowest (62.9 deg at ss devices with res and cap low, 125 C, 1.62 V) and the new
       PG zero moves by 1.6 times over process.
     - medium
     - make crossings was run again on the changed ladder (doc/crossings.rst).
     - the ladder rows at the four crossings
   * - 35
     - The datasheet, the README and one netlist comment still gave the first ladder's noise,
       current and power, and a 0.3 V mirror drop where the netlist gives 0.26 V.
     - low
     - Corrected from the clean-clone run of the changed tree.
     - datasheet and README
   * - 36
     - The test-path bench drove CLK_REF and RST_N straight from ideal sources.
     - low
     - Both are driven through 50 ohm.
     - test_path

Review of the drawn design and of the quiet tank
-------------------------------------------------

A reading of the drawn design against the specification, with single-corner checks, gave
rows 37 to 41. Their fixes changed the plan: the tail gate filter moves into jacl_bias, the
tap pins get filters of their own, the varactor control is held at enable, and the allowed
control range ends at 1.45 V. That plan was read again, before any design work on it, by a
reviewer with no part in it, who worked each case by hand from the netlists, the kit's
models and the recorded figures and ran no simulation. Rows 42 to 49 are that reading.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 37
     - The tail current's noise reaches the frequency through the varactors' AM-to-FM
       conversion, which a differential .noise of the core cannot see. At ss_hot, code 2 and
       0.4 V, 0.2 mA more into the tail moved the frequency by -4.2 MHz, and the tail carried
       2.2 nA/sqrt(Hz) at 1 MHz through a 1 kohm, 2.5 pF gate filter: about -90 dBc/Hz.
     - high
     - The 1 kohm filter left the core, which now has a GTAIL pin beside ITAIL. jacl_bias filters
       the tail gate with 200 kohm of res_high_po and a 50 pF pfet MOS capacitor to VDD, and
       drives GTAIL from a tenfold replica of the tail diode for the first tens of ns after EN.
       The model adds the tail term from two transients a level (0.2 mA into the tail node) and
       .noise of the bias with the tail mirror. The tail noise at 1 MHz at ss_hot fell from
       2.33 to 0.091 nA/sqrt(Hz), and the tail term is -116.9 dBc/Hz at 0.4 V.
     - phase_noise (the model's tail term); startup; bias_startup
   * - 38
     - The amplitude has no bound. At ff devices, res and cap low, 125 C, 1.98 V and VCTRL at
       1.6 V, pair 1's gate-to-well voltage reached 2.109 V.
     - high
     - The allowed control range ends at 1.45 V, and the synthesizer clamps VCTRL there. The trim
       sweep starts at 1.45 V, and a project row holds its oxide at ff devices, res and cap low,
       1.98 V and 125 C (1.96 V on the drawn design before the tail and tap changes).
     - oxide_fast_hot; oxide_stress_tuning
   * - 39
     - Halving the ladder's impedance (row 33) buys 3 dB on an estimate that misses its
       largest term, for most of the power margin. A filter at each tap pin does more, but the
       well then couples to VCTRL through Cv, so Kvco dips above the filter's corner.
     - high
     - Row 33 is not taken. Each tap pin has 100 kohm of res_high_po and a MIM bypass of about
       59, 25 and 29 pF (near 25 Cv), bypassed by a switch until about 700 ns after EN at tt. The
       taps' own noise at 1 MHz at ss_hot fell from 37, 29 and 41 to 1.4, 2.7 and 2.8
       nV/sqrt(Hz), and the ladder's current could fall from 939 to 877 uA at tt.
       The VCTRL step row is still missed (8.4 % and 9.3 % at tt, extracted, run of 279a267): the
       wells take 3 to 4 %, and
       the rest is the control input's own pole (doc/attempts, vctrl_step_dip). Pair 1's Rb
       was cut to 1.55 kohm so that the pairs follow a step together.
     - phase_noise (the tap terms); vctrl_step; ladder_startup
   * - 40
     - Supply pushing of about -33 MHz/V on a supply shared with the logic turns 1 mV of
       ripple at 1 MHz into a spur near -36 dBc.
     - medium
     - The normal bench at tt, code 4 and 0.9 V reads 2.4432 GHz at 1.62 V and 2.4254 GHz at
       1.98 V, -49.4 MHz/V. The supply noise must stay below about 45 nV/sqrt(Hz) at 1 MHz
       to keep its term 10 dB under -106 dBc/Hz, and 1 mV of ripple at 1 MHz gives a spur near
       -32 dBc (datasheet). A separate analog supply is the integrator's choice.
     - the normal bench at 1.62 and 1.98 V (datasheet)
   * - 41
     - The start-up bench took its final amplitude at 150 ns, while the taps still settled
       (0.84 V against 0.904 V settled).
     - low
     - The start-up bench now runs a second, settled copy of the circuit, started enabled,
       and takes the final amplitude from it (910 mV at ss_cold). t90 is 21.7 ns at ss_cold
       on the filtered tail with its replica drive (extracted, run of 279a267).
     - startup
   * - 42
     - A fixed 40 ns window for the tail gate's start-up drive does not wait for the
       reference, which starts at 27 to 37 ns at ss_cold and near 80 ns at ss devices, res and
       cap low, 125 C, 1.62 V. GTAIL is then released short of its level, and through 200 kohm
       and 30 pF the tail takes microseconds to turn on, against 100 ns.
     - high
     - The drive ends on a condition: a flag F falls once the reference's sink is up, and a
       res_high_po delay holds the drive for about 70 ns more at ss_cold. Until F falls, a
       resistor pulls the replica's drain down without the reference. The replica's sink is a
       37:1 copy of a cascoded PB branch. t90 at ss_cold is about 22 ns with this drive alone.
     - startup at ss_cold; bias_startup; the crossings
   * - 43
     - A tenfold copy of the tail sink on NB adds about 3.5 pF to NB and slows the reference's
       start (46.4 ns at ss_hot against 50 ns).
     - high
     - The replica's sink hangs on PB, not NB, and the reference's start-up node has a 72 fF
       MIM to VDD and a stronger pull-down. bias_startup fell from 46.4 to 16.9 ns at ss_hot and
       from 38.4 to 10.9 ns at ss_cold.
     - bias_startup at every corner and at the crossings
   * - 44
     - Releasing the tap filter switches within the core's start-up leaves the taps far from
       final, and through RT CB (2 to 5 us) they would take 8 to 20 us to reach 1 %, against
       ladder_startup's 1000 ns. VB2's feed through the divider is slow with its bypass in
       place.
     - high
     - VCI is released by a first timer (about 250 ns at tt) and the filter bypass opened by a
       second (about 700 ns at tt, 980 ns at ss_hot), after the loops have taken the gates' step.
       The VB2 divider runs four copies of each resistor at all times. ladder_startup reads
       302 to 659 ns.
     - ladder_startup; oxide_at_enable
   * - 45
     - With the switches closed, the VB1 and VB3 loops drive the bypass capacitors directly,
       which lowers their output poles six to seven times and their margin from 77 to about
       40 degrees.
     - medium
     - Small res_high_po resistors in series with the VB1 and VB3 bypass switches put a zero near
       3 MHz on each loop while CB hangs on it. The ladder bench runs every margin in both
       states, and the worst is 73.1 deg (VB1, ss_hot, bypass closed).
     - ladder_core_margin, ladder_vb1_margin and ladder_vb3_margin in both switch states
   * - 46
     - Cv/(Cv + CB) with the measured effective Cv (about 2.4 pF for pair 1) and the MIM 11 %
       low at cap low gives a Kvco dip above 5 % for pairs 1 and 3 with the planned bypasses.
     - medium
     - CB is sized from the effective Cv at cap low: 59, 25 and 29 pF.
     - vctrl_step at every corner
   * - 47
     - A plain transmission gate in series with VCTRL is nearly off at ss_cold with 0.9 V on
       it (both standard devices below threshold at 1.62 V), tens of kohm against 12.7 pF.
     - medium
     - The hold switch in series with VCTRL is an lvt transmission gate, at most 164 ohm from 0 to
       1.45 V at ss_cold, with a pull-down on VCI.
     - vctrl_step and trim at ss_cold; oxide_at_enable
   * - 48
     - Benches that start from the operating point cannot see slow filters settle: the tail
       node moves GTAIL through XMT's Cgd as the oscillation builds, and the error decays over
       microseconds, while the 0.02 % window check passes on the slow drift.
     - medium
     - The normal bench prints the drop left across the tail gate filter and the tap filters in
       its window (1.2 and 2.6 mV at tt). Through the tail's gm and the AM-to-FM gain, and
       through pair 1's Kvco, they move the measured frequency by about 1 and 0.5 MHz, which
       the whole-circuit figures include as the circuit's real state a few hundred ns after
       start. No run waits the microseconds for them to decay.
     - normal, trim, frozen and the model's whole-circuit runs
   * - 49
     - The model's tail term adds whole-circuit transients at every corner, 3 to 12 minutes of
       CI on top of 31 minutes.
     - low
     - The tail term runs at every corner, because the datasheet gives every term at every
       corner. The model bench grew from about 3.3 to 5.5 CPU minutes a corner. The trim's
       mismatch samples and frozen runs step only the codes that the trim search needs, and
       the drawn blocks' sign-off runs beside the whole macro's.
     - CI wall time in doc/ci.rst
   * - 50
     - A supply ramp of 1 us or more with EN tied high lets the tail current follow its 10 us
       gate filter, and the tank starts tens of microseconds late.
     - low
     - EN must rise after VDD (datasheet).
     - no slow-ramp bench
