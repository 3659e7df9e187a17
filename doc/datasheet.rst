JACL datasheet
==============

JACL is a 2.4 GHz LC VCO with a linearised tuning gain. A complementary lvt core with a
PMOS tail drives a 2.7 nH lumped coil. Three pfet_01v8 varactor pairs, with source, drain and
n-well on VCTRL, hang on the tank through MIM coupling caps and take their gate bias from a
res_high_po ladder. The ladder taps sit at staggered points (0.70, 0.96 and 1.48 V at tt),
so the accumulation knees of the pairs fall at the bottom, the middle and the top of the
0.4 to 1.4 V control range and their slopes add to a nearly flat Kvco. A 3-bit MIM bank
trims the band, and a source-follower buffer drives the synthesizer's divider.

The ports and modes are in the README.

Trim
----

The band is trimmed at 0.9 V control. The tester steps the band code and keeps the code
whose frequency is nearest 2.442 GHz. Code 7 is the most capacitance and the lowest
frequency. In the trim bench the code steps in one transient and the control voltage then
steps from 0.4 to 1.4 V, and on to VDD, in a second.

VCTRL must be clamped below the tuning peak, power-up included, because the frequency falls
above it and a loop that passes the peak would drive VCTRL to the rail.

Characteristics
---------------

All figures are from the schematic with estimated wire loads, made by
``signoff run signoff/jacl.toml``. None is from an extracted layout. Figures that miss their
limit are marked and stand in signoff/pending.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - limit
   * - frequency, code 4, 0.9 V (GHz)
     - 2.440
     - 2.622
     - 2.411
     - 2.487
     - 2.400 to 2.4835 at tt
   * - trimmed code
     - 4
     - 7
     - 3
     - 6
     -
   * - trim error at 0.9 V (MHz)
     - -2.4
     - +46.4
     - +4.9
     - -11.3
     -
   * - lowest frequency, 0.4 V (GHz)
     - 2.333
     - 2.327
     - 2.331
     - 2.324
     - at most 2.400
   * - highest frequency, 1.4 V (GHz)
     - 2.549
     - 2.629
     - 2.527
     - 2.546
     - at least 2.4835
   * - Kvco max over min
     - 1.33
     - 3.47 (missed)
     - 3.56 (missed)
     - 1.50
     - at most 1.6
   * - Kvco, lowest and highest step (MHz/V)
     - 186, 247
     - 119, 414
     - 72, 256
     - 176, 264
     -
   * - tuning peak (V)
     - 1.6
     - 1.4 (missed)
     - 1.4 (missed)
     - 1.6
     - at least 1.5
   * - power, test mode off (mW)
     - 9.08
     - 5.44
     - 7.75
     - 10.52
     - at most 16 at tt
   * - buffer swing (mVpp differential)
     - 1279
     - 1069
     - 1115
     - 1409
     - at least 400
   * - tank swing (mVpp differential)
     - 1802
     - 1620
     - 1746
     - 1889
     -
   * - small-signal loop gain
     - 3.01
     - 2.86
     - 2.60
     - 3.56
     - at least 2.5
   * - tail current at the operating point (mA)
     - 2.40
     - 1.50
     - 2.47
     - 2.49
     -
   * - start-up to 90 % amplitude (ns)
     -
     - 57.7
     -
     -
     - at most 100 at ss_cold
   * - bias start-up (ns)
     - 25.6
     - 37.2
     - 47.4
     - 15.3
     - at most 50
   * - test mode, divide ratio
     - 16
     - 16
     - 16
     - 16
     - 15.99 to 16.01
   * - test mode to exact division (ns)
     - 2.4
     - 15.6
     - 11.5
     - 9.0
     - at most 500
   * - squarer phase margin (deg)
     - 110
     - 104
     - 117
     - 111
     - at least 60
   * - worst gate oxide voltage (V)
     - 1.86
     - 1.70
     - 1.68
     - 2.04 (missed)
     - at most 1.98

Over five fixed-seed mismatch samples at tt the Kvco ratio runs from 1.24 to 1.78. The
sample at 1.78 has a reference current 8 % low, which lowers every tap by 8 %.

.. image:: tuning.png

The plot is made by ``tools/plot_tuning.py`` from the trim runs of the same ``signoff run``.

Sizing tables
-------------

``tools/sizing_tables.py`` (``make update``) writes the gm/ID tables of the core, bank,
buffer and tail devices at tt, 27 C and ss, -40 C, the C-V table of one tied pfet_01v8 at
-40, 27 and 125 C, and the Q of one varactor instance. The plots are
``doc/tables/gmid.png`` and ``doc/tables/cv_varactor.png``.

Limitations
-----------

- The taps follow the constant-gm reference current, which falls to 67 % at ss_cold, and
  the top tap has no headroom at 1.62 V. The Kvco ratio and the tuning peak are missed at
  the slow corners, and at ss_cold even code 7 sits 46 MHz above 2.442 GHz.
- The model, the counter and the layouts are not built yet.
