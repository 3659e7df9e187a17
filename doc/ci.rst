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

The sign-off run holds 9 trim runs (four corners and five mismatch samples at tt), three
frozen-trim runs, four each of the normal, test-mode, core, bias, ladder, bank, buffer and
prescaler benches, one start-up run at ss_cold, and the planted fault's four core runs. The
trim and frozen benches are the long pole: each runs two code transients side by side and a
tuning sweep of about 1.9 us, 15 to 25 minutes a run when the machine is full.

Wall time on 8 cores:

.. list-table::
   :header-rows: 1

   * - run
     - wall time
   * - ``.ci/run`` in a clean clone with an empty HOME (SIGNOFF OPEN for jacl, SIGNOFF PASS
       for the three drawn blocks, exit 0)
     - 46.3 min (2776 s)

This is over the 30 minutes that CI aims at. The trim windows had to grow to four VCTRL
time constants to settle (doc/design_notes.rst), and the frozen trim adds three runs.
