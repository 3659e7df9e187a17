Design review
=============

The plan was read against the specification apart from its design, one kind of failure at
a time, by working concrete cases by hand (headroom, range, stability and start-up at the
worst corner, budgets and run time). Nothing was simulated in the review itself. The table
keeps each finding with its fix and the run that covers it. A second reading of the plan
gave rows 14 to 18. The fix column says where each one stands in the schematic of today.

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
     - The ladder is fed from jacl_bias. Its current comes from a constant-gm reference, so
       the top tap rises with temperature (+2.2 mV/K in the bias bench) in the same sense as
       the knee (about +1.5 mV/K in the C-V table). Matching the two, and the fall of the
       current at ss, are still open.
     - kvco_ratio at every corner; C-V table at -40, 27 and 125 C
   * - 2
     - The tied pfet's C-V is U-shaped. A pair whose flat region is narrower than the control
       range plus its gate swing reverses slope inside the range when hot.
     - high
     - All three pairs use the accumulation knee with L = 0.5 um. The margin to the
       inversion edge at ss_hot is not met yet (see row 16).
     - C-V table from -1.6 to +0.6 V; kvco_ratio at ss_hot
   * - 3
     - Kvco is (f/2C) dC/dV, so a flat dC/dV over the band already gives a ratio of 1.2.
     - high
     - Pair sizes were set on the whole circuit for flat df/dV, not flat dC/dV.
     - kvco_ratio_stretch at tt; kvco_ratio
   * - 4
     - At ss, -40 C and 1.62 V the lvt thresholds leave no headroom for the tail, which drops
       into triode and lowers the loop gain.
     - high
     - NMOS pair at L = 0.3 um, PMOS pair with its n-well on the tail node, tail at
       1.25 uA/um. The tail Vds and the loop gain are printed at every corner.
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
     - 2.7 nH coil, core capacitance taken from the whole circuit, fixed centring cap sized
       last.
     - function_typical
   * - 9
     - The core's large-signal capacitance differs from its operating-point value and moves
       with amplitude, so a fixed value cannot hold the model within 0.5 %.
     - medium
     - Not built yet. The model will take Gm(A) and C(A) from driven transients.
     - model_frequency (pending)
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
     - The trim bench sweeps on to VDD and prints the control voltage of the peak. The
       synthesizer must clamp VCTRL below it (see row 17).
     - tuning_peak
   * - 12
     - Off bank switch nodes held at VDD swing above the supply across the off switch oxide.
     - medium
     - Off switch nodes are held at VDD/2 through res_high_po dividers driven from the code.
     - oxide_stress at every corner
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
     - Not built yet. A fixed-code run (trim at tt, then the same code at the temperature and
       supply extremes) is needed.
     - pending row trim_frozen
   * - 15
     - The reference noise moves all three taps together through the whole Kvco, and alone
       can reach the phase-noise limit.
     - high
     - The ILAD mirror gate is filtered at about 2 kHz (4 Mohm, 18 pF). The bias bench
       prints the tap noise (10.6 nV/sqrt(Hz) at 1 MHz at tt). The model must add it.
     - bias bench ilad_noise_nv; phase_noise (pending)
   * - 16
     - With a 0.85 V tank swing the low-tap pair sees its gate reach the inversion edge at
       1.4 V control, more so when hot.
     - high
     - Open. The schematic keeps the low tap at 0.7 V, so the edge is inside the range at
       ss_hot. The C-V table shows the inversion edge near -0.8 V at 125 C.
     - kvco_ratio at ss_hot (pending)
   * - 17
     - With VCTRL at VDD at power-up, the frequency can sit past the tuning peak and the loop
       drives VCTRL further up, so it never locks.
     - medium
     - The port table states that VCTRL must be clamped below the tuning peak, power-up
       included. The peak is printed at every corner.
     - tuning_peak
   * - 18
     - The counter can miss the TEST edge when CLK_REF stops between measurements, and it
       counts before the oscillator runs when TEST rises before EN.
     - high
     - Not built yet. The counter must be held in asynchronous reset while EN or TEST is low
       and released synchronously to CLK_REF, with the settling wait counted from the
       release.
     - counter bench (pending)
