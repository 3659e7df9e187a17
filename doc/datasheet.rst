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
     - 2.434
     - 2.448
     - 2.370
     - 2.480
     - 2.400 to 2.4835 at tt
   * - trimmed code
     - 4
     - 4
     - 2
     - 5
     -
   * - trim error at 0.9 V (MHz)
     - -8.0
     - +5.6
     - +12.4
     - +4.3
     -
   * - lowest frequency, 1.4 V (GHz)
     - 2.360
     - 2.359
     - 2.377
     - 2.375
     - at most 2.400
   * - highest frequency, 0.4 V (GHz)
     - 2.509
     - 2.535
     - 2.535
     - 2.519
     - at least 2.4835
   * - Kvco max over min
     - 1.31
     - 1.18
     - 1.25
     - 1.40
     - at most 1.6 (1.3 stretch at tt)
   * - weakest Kvco step (MHz/V)
     - 125
     - 161
     - 139
     - 117
     -
   * - strongest Kvco step (MHz/V)
     - 164
     - 191
     - 174
     - 164
     -
   * - largest band step (MHz)
     - 44.2
     - 55.3
     - 48.3
     - 39.3
     -
   * - frequency at 0 V control (GHz)
     - 2.521
     - 2.545
     - 2.552
     - 2.530
     - at least 2.4835
   * - varactor oxide over the sweep (V)
     - 1.80
     - 1.77
     - 1.97
     - 1.74
     - at most 1.98
   * - varactor oxide from EN, VCTRL at 1.6 V (V)
     - 2.31 (missed)
     - 2.20 (missed)
     - 2.19 (missed)
     - 2.38 (missed)
     - at most 1.98
   * - frozen code, lowest frequency (GHz)
     - (band_low)
     - 2.4025 (missed)
     - 2.3368
     - 2.4061 (missed)
     - at most 2.400
   * - frozen code, highest frequency (GHz)
     - (band_high)
     - 2.5865
     - 2.4875
     - 2.5555
     - at least 2.4835
   * - power, test mode off (mW)
     - 11.07
     - 6.30
     - 9.77
     - 12.96
     - at most 16 at tt
   * - buffer swing (mVpp differential)
     - 1598
     - 1183
     - 1349
     - 1783
     - at least 400
   * - tank swing (mVpp differential)
     - 2298
     - 1809
     - 2178
     - 2407
     -
   * - worst gate oxide voltage, normal (V)
     - 1.77
     - 1.61
     - 1.60
     - 1.93
     - at most 1.98
   * - small-signal loop gain
     - 3.13
     - 2.57
     - 2.62
     - 3.55
     - at least 2.5
   * - tail current at the operating point (mA)
     - 4.21
     - 2.19
     - 4.22
     - 4.45
     -
   * - start-up to 90 % amplitude (ns)
     -
     - 51.5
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
     - 10.8
     - 3.0
     - at most 500
   * - squarer phase margin (deg)
     - 110
     - 104
     - 117
     - 111
     - at least 60
   * - bank step, one LSB (fF)
     - 71.3
     - 82.3
     - 82.0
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

The frozen rows trim each process at 27 C and 1.8 V and hold that code at the corner. The
lowest frequency is missed at ss_cold and ff_cold (2.4025 and 2.4061 GHz, above 2.400). The
highest frequency holds at ss_hot by 4 MHz, because the room trim of the ss process sat
7.4 MHz high. Three attempts on these rows are recorded in ``doc/attempts``.

The enable bench starts the whole circuit from EN with VCTRL at 1.6 V and code 0. The core
reaches full swing within about 50 ns, while VB3 takes about 200 ns to rise, so each pair
briefly sees VCTRL and its gate swing over a well still near VSS. The varactor oxide then
reaches 2.19 to 2.38 V, above the 1.98 V that the other rows hold.

Over five fixed-seed mismatch samples at tt the Kvco ratio runs from 1.30 to 1.34 and the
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

- A code trimmed once at 27 C does not cover the band at the cold corners. A frozen code
  still falls about 0.44 MHz/K at ss, and together with a room trim that can sit half a band
  step off 2.442 GHz, that is more than the tuning range holds.
- With VCTRL high at EN the varactor oxide passes 1.98 V for about 200 ns. The synthesizer
  should hold VCTRL low for the first microsecond after EN, a case that has not been
  simulated.
- The ladder's common tap noise at 1 MHz is 37 to 71 nV/sqrt(Hz), against a budget of
  17.8 nV/sqrt(Hz) for the phase-noise limit.
- jacl_bias starts in 83 ns at the slow-devices, fast-passives crossing (doc/crossings.rst).
- The model, the counter and its flow are not built yet.
