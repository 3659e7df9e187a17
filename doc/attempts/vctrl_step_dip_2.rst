Kvco dip after a control step, attempt 2: wells held by ideal capacitors
========================================================================

Scratch copies of the tt step runs, with the inner nodes saved, split the dip of attempt 1.
Each well raised by 10 mV in turn at 0.4 V moved the frequency by +180, -15 and -62 MHz/V for
pairs 1, 2 and 3. Pairs 2 and 3 sit on their inversion side there and pull against pair 1,
so the net Kvco is about 104 MHz/V and a lag of pair 1 alone counts 1.7 times.

In the window 80 to 100 ns after the 0.4 V step, the varactor control had moved 95.1 % of the
step, pair 1's gates were 6.6 mV further behind it and VB1 had risen 2.3 mV through Cv. Pair 1
saw 86 % of the step and pairs 2 and 3 saw 92 %. Pair 1's Rb (Cc + Cv) was about 23 ns
(4.3 kohm and 5.4 pF), against 8 and 10 ns for pairs 2 and 3.

With every well held by an ideal 10 nF, the same window still read 14.7 % at 0.4 V and 8.8 % at
1.4 V, and 0.7 % at 200 ns. The wells' share is therefore 3 to 4 %, as sized, and most of the
dip is the gates' lag. The scratch runs measured both settled runs over the same window as the
stepped one, and gave the dip against the end of the window:

.. list-table::
   :header-rows: 1

   * - window end after the step
     - 0.4 V
     - 1.4 V
   * - 100 ns
     - 18.1 %
     - 11.2 %
   * - 150 ns
     - 7.6 %
     - 5.3 %
   * - 200 ns
     - 4.6 %
     - 3.4 %
   * - 250 ns
     - 3.8 %
     - 2.8 %

The ruled-out causes are in doc/design_notes.rst ("Kvco dip after a control step set by the
control input's pole"). No circuit was changed in this attempt.
