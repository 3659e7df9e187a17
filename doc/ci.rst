Continuous integration
======================

``.ci/run`` installs pytest, NumPy and gdstk, then runs ``make check``. It types out the
generated netlist and tables into ``build/gen``, draws the core, the varactor and the bank
into ``build/layout``, extracts them and folds their fingers into ``build/merged``
(``make extract``), runs the tests in ``tests/``, prints ``signoff/pending`` and runs
``signoff run signoff/jacl.toml`` whole. It then runs every other configuration in
``signoff/`` but the locked limits, which are ``signoff/jacl_core.toml``,
``signoff/jacl_varactor.toml`` and ``signoff/jacl_bank.toml``. The run fails on SIGNOFF
FAIL. SIGNOFF OPEN, where every failure stands in ``signoff/pending``, passes.

The sign-off run holds 10 trim runs (four corners, ff_cold at 125 C for the fast hot oxide
row, and five mismatch samples at tt, the samples on the working range only), three
frozen-trim runs, four each of the normal, enable, test-mode, core, model, VCTRL-step, bias,
ladder, bank, buffer and prescaler benches, one start-up run at ss_cold, one test-path run at
tt, the counter bench and the OpenROAD flow once each, and the planted faults: the core bench
at its corners, the counter bench, one normal run at tt and one model run at ss_hot. Each
command bench (trim, frozen, model, VCTRL step and start-up) runs its own transients four at
a time, all at a 10 ps step. Four benches run side by side at tt took 26 CPU minutes for
trim, 7.3 for the test path, 6.0 for enable and 5.7 for the VCTRL step (user time of each
``signoff sim``), and one trim control level alone takes 64 s. signoff starts the runs
in the order of the rows, so the longest project rows come first in ``signoff/jacl.toml``.

Wall time on 8 cores:

.. list-table::
   :header-rows: 1

   * - run
     - wall time
   * - ``.ci/run`` in a clean clone with an empty HOME, before the trim bench was reworked
       (SIGNOFF OPEN for jacl, SIGNOFF PASS for the three drawn blocks, exit 0)
     - 46.3 min (2776 s)
   * - the same, with the reworked trim bench and the narrower PMOS pair (SIGNOFF OPEN for
       jacl, SIGNOFF PASS for the three drawn blocks, exit 0)
     - 26.0 min (1557 s)
   * - the same, with the model, the counter, its flow and the test path (SIGNOFF OPEN for
       jacl, SIGNOFF PASS for the three drawn blocks, exit 0). Two simulations of another
       job ran beside it.
     - 29.1 min (1744 s)
   * - the same, with the ladder's noise cut (SIGNOFF FAIL for jacl, SIGNOFF PASS for the
       three drawn blocks, exit 2). The planted bias fault's copy of the project looked for the
       counter's co-simulation at the absolute path of the first clone, whose capitals ngspice
       had lowered, so the core bench gave no value there. The path is now written from $ROOT.
     - 28.1 min (1685 s)
   * - the same on 03fc8ad, after that fix, with the machine otherwise idle (SIGNOFF OPEN for
       jacl with its three planted faults caught, SIGNOFF PASS for the three drawn blocks,
       exit 0). Its values.csv equals that of the run before.
     - 29.9 min (1792 s)
   * - the same on 521fd00, whose change to 03fc8ad is in the documents only (SIGNOFF OPEN for
       jacl with its three planted faults caught, SIGNOFF PASS for the three drawn blocks,
       exit 0)
     - 31.3 min (1877 s)

   * - the same on 47abde3, with the filtered tail and taps, the control hold, the model's tail
       term, the VCTRL-step and enable benches and the fast hot oxide row (SIGNOFF OPEN for jacl
       with its four planted faults caught, SIGNOFF PASS for the three drawn blocks, exit 0)
     - 47.0 min (2822 s)
   * - the same on 279a267, whose change to 47abde3 is the order of the project rows and the
       pending list's text (the same verdicts, and a values.csv with the same figures)
     - 44.8 min (2686 s)
   * - the same on 337618a, whose change to 279a267 is in the documents, the datasheet's table
       generator and its test, and the pending list (the same verdicts and figures)
     - 40.4 min (2424 s)

CI now takes 40 to 45 minutes, over the 35 minute aim, and that figure stands in
``signoff/pending``. In the last run the spec check of jacl took 41.4 minutes and its faults
2.5 minutes, and the build, the tests and the drawn blocks the rest. The machine was busy
until about 37 minutes into the spec check, with up to eight runs of signoff at once and four
transients inside each command bench. The trim runs (10), the frozen runs (3) and the enable,
model and VCTRL-step benches at four corners are most of the work. Moving the test path and
the other long project rows to the front saved about 2 minutes. A shorter start wait in the
trim windows (150 ns instead of 225 ns) would cut about a fifth of the trim and frozen work,
but at tt, ss_cold and ss_hot it moved every frequency up by 0.1 to 0.3 MHz and the Kvco ratio
by +0.003 to +0.006, so it was not taken (doc/design_notes.rst, "Trim and frozen runs too long
for CI").
