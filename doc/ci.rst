Continuous integration
======================

``.ci/run`` installs pytest, NumPy and gdstk, then runs ``make check``: it types out the
generated netlist and tables into ``build/gen``, draws the core and the varactor into
``build/layout``, runs the tests in ``tests/``, prints ``signoff/pending`` and runs
``signoff run signoff/jacl.toml`` whole. It then runs every other configuration in
``signoff/`` but the locked limits, which are ``signoff/jacl_core.toml`` and
``signoff/jacl_varactor.toml`` for now (about 15 and 20 s). The run fails on SIGNOFF
FAIL. SIGNOFF OPEN, where every failure stands in ``signoff/pending``, passes.

The sign-off run holds 9 trim runs (four corners and five mismatch samples at tt), four each
of the normal, test-mode, core, bias and prescaler benches, and one start-up run at
ss_cold. The trim bench is the long pole at about 9 minutes a run.

Wall time on 8 cores:

.. list-table::
   :header-rows: 1

   * - run
     - wall time
   * - ``signoff run signoff/jacl.toml`` in the work tree
     - 17.6 min (116 CPU minutes)
   * - ``.ci/run`` in a clean clone with an empty HOME (SIGNOFF OPEN, exit 0)
     - 17.7 min (1062 s)
