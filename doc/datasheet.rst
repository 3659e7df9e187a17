JACL datasheet
==============

JACL is a 2.4 GHz LC VCO with a linearised tuning gain. A complementary lvt core with a
PMOS tail drives a 1.97 nH lumped coil of Q = 8. Three pfet_01v8 varactor pairs hang on the
tank through MIM coupling caps, with their gates on VCTRL through 4 kohm and their tied
source, drain and n-well on the taps of jacl_ladder (0.225, 0.869 and 1.139 V at 27 C, each
falling 1.77 mV/K with the varactor's accumulation knee). The knees of the pairs therefore
fall at the bottom, the middle and the top of the 0.4 to 1.4 V control range at every
temperature, and their slopes add to a nearly flat Kvco. Frequency falls as VCTRL rises. A
3-bit MIM bank trims the band, and a source-follower buffer drives the synthesizer's
divider. The core, the varactor array and the bank are drawn (doc/layout.rst).

The ports and modes are in the README.

Trim
----

The band is trimmed at 0.9 V control. The tester steps the band code and keeps the code
whose frequency is nearest 2.442 GHz. Code 7 is the most capacitance and the lowest
frequency. In the trim bench the codes step in two transients run side by side, and each
control level from 1.6 V down to 0 V (0.2 V apart, 0.2 V itself left out) is then started
in its own transient at the chosen code. A code trimmed at 27 C and 1.8 V
does not hold the band at the temperature extremes (Limitations), so the trim must be
repeated at the operating temperature.

The synthesizer must clamp VCTRL to 0 to 1.6 V. Below 0.4 V the curve folds back, but the
frequency at 0 V lies above the band, so a loop that starts at 0 V climbs past the fold-back
and locks.

Characteristics
---------------

The figures are from one ``.ci/run`` of this tree in a clean clone (``signoff run
signoff/jacl.toml``). The core, the varactor array and the bank are simulated from their
extracted layouts, the other blocks from their schematics with estimated wire loads. The
ladder rows come from ``signoff sim signoff/jacl.toml ladder --samples 0`` at each corner on
the same netlist. Figures that miss their limit are marked and stand in signoff/pending.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - limit
   * - frequency, code 4, 0.9 V (GHz)
     - 2.447
     - 2.552
     - 2.390
     - 2.473
     - 2.400 to 2.4835 at tt
   * - trimmed code
     - 4
     - 6
     - 3
     - 5
     -
   * - trim error at 0.9 V (MHz)
     - +5.0
     - +15.3
     - -9.9
     - -1.3
     -
   * - lowest frequency, 1.4 V (GHz)
     - 2.373
     - 2.371
     - 2.357
     - 2.370
     - at most 2.400
   * - highest frequency, 0.4 V (GHz)
     - 2.518
     - 2.541
     - 2.507
     - 2.508
     - at least 2.4835
   * - Kvco max over min
     - 1.39
     - 1.19
     - 1.28
     - 1.51
     - at most 1.6 (1.3 stretch at tt)
   * - weakest Kvco step (MHz/V)
     - 116
     - 156
     - 131
     - 103
     -
   * - strongest Kvco step (MHz/V)
     - 161
     - 185
     - 168
     - 156
     -
   * - largest band step (MHz)
     - 44.5
     - 59.9
     - 48.9
     - 38.7
     -
   * - frequency at 0 V control (GHz)
     - 2.528
     - 2.550
     - 2.522
     - 2.516
     - at least 2.4835
   * - varactor oxide over the sweep (V)
     - 1.80
     - 1.63
     - 1.97
     - 1.71
     - at most 1.98
   * - frozen code, lowest frequency (GHz)
     - (band_low)
     - 2.413 (missed)
     - 2.281
     - 2.432 (missed)
     - at most 2.400
   * - frozen code, highest frequency (GHz)
     - (band_high)
     - 2.591
     - 2.419 (missed)
     - 2.580
     - at least 2.4835
   * - power, test mode off (mW)
     - 11.28
     - 6.47
     - 9.99
     - 13.19
     - at most 16 at tt
   * - buffer swing (mVpp differential)
     - 1589
     - 1218
     - 1354
     - 1765
     - at least 400
   * - tank swing (mVpp differential)
     - 2298
     - 1893
     - 2198
     - 2390
     -
   * - worst gate oxide voltage, normal (V)
     - 1.76
     - 1.60
     - 1.60
     - 1.93
     - at most 1.98
   * - small-signal loop gain
     - 3.17
     - 2.84
     - 2.65
     - 3.73
     - at least 2.5
   * - tail current at the operating point (mA)
     - 4.37
     - 2.38
     - 4.49
     - 4.58
     -
   * - start-up to 90 % amplitude (ns)
     -
     - 49.9
     -
     -
     - at most 100 at ss_cold
   * - bias start-up (ns)
     - 25.1
     - 36.6
     - 46.4
     - 14.9
     - at most 50
   * - test mode, divide ratio
     - 16
     - 16
     - 16
     - 16
     - 15.99 to 16.01
   * - test mode to exact division (ns)
     - 9.3
     - 8.1
     - 3.5
     - 7.9
     - at most 500
   * - squarer phase margin (deg)
     - 110
     - 104
     - 117
     - 111
     - at least 60
   * - bank step, one LSB (fF)
     - 71.3
     - 82.2
     - 81.9
     - 61.4
     -
   * - bank switch oxide (V)
     - 1.78
     - 1.61
     - 1.62
     - 1.95
     - at most 1.98
   * - buffer rest level (mV)
     - 537
     - 345
     - 397
     - 712
     - at least 300
   * - ladder taps VB1, VB2, VB3 (V)
     - 0.225, 0.869, 1.139
     - 0.347, 0.981, 1.248
     - 0.051, 0.691, 0.960
     - 0.338, 0.979, 1.248
     -
   * - ladder loop margins, core / VB1 / VB3 (deg)
     - 67 / 63 / 64
     - 65 / 65 / 67
     - 72 / 79 / 65
     - 65 / 61 / 63
     - at least 60
   * - ladder start-up from EN (ns)
     - 500
     - 625
     - 809
     - 373
     - at most 1000
   * - common tap noise at 1 MHz (nV/sqrt(Hz))
     - 44
     - 40
     - 71
     - 38
     - budget 17.8 (not met)

The frozen rows trim each process at 27 C and 1.8 V and hold that code at the corner. They
are missed at ss_cold and ff_cold (lowest frequency 2.413 and 2.432 GHz, above 2.400) and at
ss_hot (highest frequency 2.419 GHz, below 2.4835).

Over five fixed-seed mismatch samples at tt the Kvco ratio runs from 1.38 to 1.43 and the
trimmed code stays 4.

.. image:: tuning.png

The plot is made by ``tools/plot_tuning.py`` from the trim runs of the same ``.ci/run``.

Sizing tables
-------------

``tools/sizing_tables.py`` (``make update``) writes the gm/ID tables of the core, bank,
buffer and tail devices at tt, 27 C and ss, -40 C, the C-V table of one tied pfet_01v8 at
ss, tt and ff and at -40, 27 and 125 C, and the Q of one varactor instance. The plots are
``doc/tables/gmid.png`` and ``doc/tables/cv_varactor.png``. ``tools/tuning_fit.py``
(``make fit``) averages the C-V table over the gate swing and writes
``doc/tables/tuning_fit.txt``, the best fit and the predicted Kvco of the resonator as built.

Limitations
-----------

- A code trimmed once at 27 C does not cover the band at the temperature extremes. The
  frequency of a frozen code falls about 1.2 to 1.6 MHz/K, more than the tuning range holds.
- The ladder's common tap noise at 1 MHz is 37 to 71 nV/sqrt(Hz), against a budget of
  17.8 nV/sqrt(Hz) for the phase-noise limit.
- jacl_bias starts in 83 ns at the slow-devices, fast-passives crossing (doc/crossings.rst).
- The model, the counter and its flow are not built yet.
