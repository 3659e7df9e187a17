Kvco dip after a control step, attempt 1: tap filters sized on Cv
=================================================================

Each tap pin got 100 kohm of res_high_po and a MIM bypass of 59, 25 and 29 pF, near 25 times
the pair's effective Cv at cap low, so that a VCTRL step pulls each well by about 4 %. The
VCTRL step bench (whole circuit with the core, varactor and bank extracted, code 4, 100 mV steps from 0.4 and from 1.4 V, Kvco over a 20 ns window that
ends 100 ns after the step, against two runs that start settled) gave:

.. list-table::
   :header-rows: 1

   * - corner
     - dip at 0.4 V
     - dip at 1.4 V
   * - tt
     - 17.3 %
     - 12.0 %
   * - ff_cold
     - 12.5 %
     - 9.7 %

With the first 5 kohm feed on VB2 the tt run read 23.1 % and 11.8 %. The filters were kept,
because they carry the phase noise, and the dip was traced further (attempt 2).
