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

The sign-off run holds 9 trim runs (four corners and five mismatch samples at tt, the samples
on the working range only), three frozen-trim runs, four each of the normal, enable,
test-mode, core, model, bias, ladder, bank, buffer and prescaler benches, one start-up run at
ss_cold, one test-path run at tt, the counter bench and the OpenROAD flow once each, and the
planted faults: four core runs, one counter run and four model runs. The trim and frozen benches are the long pole. Each steps the eight codes in one
transient of about 1 us and then starts every control level in a transient of its own
(eight levels for trim, six for frozen), four at a time, all at a 10 ps step.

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

The last two runs of the same circuits took 29.9 and 31.3 minutes, so CI is at the 30 minute
aim and over it in one of them. In the slower run the spec check of jacl took 26.5 minutes and
its faults 2.8 minutes. The trim and frozen benches and the four model runs of the planted
model fault are the largest parts, and the time has not been cut yet. The
build, the tests and the sign-off of the three drawn blocks took the rest. ``doc/design_notes.rst`` ("Trim and frozen runs too long for CI") gives the
changes.
