JACL datasheet
==============

JACL is a 2.4 GHz LC VCO with a linearised tuning gain. A complementary lvt core with a
PMOS tail drives a 1.97 nH lumped coil of Q = 8. Three pfet_01v8 varactor pairs hang on the
tank through MIM coupling caps, with their gates on VCTRL through res_high_po and their tied
source, drain and n-well on the taps of jacl_ladder (0.225, 0.869 and 1.139 V at 27 C, each
falling 1.77 mV/K with the varactor's accumulation knee). The knees of the pairs fall at the
bottom, the middle and the top of the 0.4 to 1.4 V control range at every temperature, and
their slopes add to a nearly flat Kvco. Frequency falls as VCTRL rises. A 3-bit MIM bank
trims the band, and a source-follower buffer drives the synthesizer's divider. In test mode
a squarer and a TSPC divide-by-16 feed a counter in sky130_fd_sc_hd, which measures the
frequency over 1024 periods of a 16 MHz tester reference and shifts the count out. The core,
the varactor array and the bank are drawn (doc/layout.rst).

The tail's gate is filtered at about 16 kHz (200 kohm and a 50 pF MOS capacitor in jacl_bias)
and each tap pin at about 27 kHz (100 kohm and 25 to 59 pF of MIM in jacl_ladder), so that
little of the bias reference's and the ladder's noise at 1 MHz reaches the frequency. A replica of the
tail diode drives the tail gate for the first tens of ns after EN, and switches across the
tap filters stay closed until the ladder's loops have settled.

Ports
-----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - level
     - function
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
     - one supply for analog and logic
   * - EN
     - in
     - CMOS
     - enables bias, core, ladder and buffer. The tank reaches 90 % of its swing within about 22 ns,
       and VCTRL reaches the varactor gates 180 to 340 ns after EN. Raise EN only once VDD is
       within its range. With EN tied high through a supply ramp of 1 us or longer the start-up
       fails, because the tail current then comes up through the tail gate filter's 10 us time
       constant
   * - VCTRL
     - in
     - 0.4 to 1.4 V working, 0 to 1.45 V allowed
     - varactor gates through a transmission gate (200 ohm at most) and res_high_po, about
       19.4 pF behind 0.45 kohm, no DC load. Disconnected for about 180 to 340 ns after EN.
       Frequency falls as VCTRL rises
   * - B2 B1 B0
     - in
     - CMOS
     - band code, 7 is the most capacitance (lowest frequency)
   * - TEST
     - in
     - CMOS
     - test mode: prescaler on, counter enabled
   * - LP, LN
     - analog
     -
     - tank nodes, to the lumped coil
   * - OUTP, OUTN
     - out
     - about 1.2 to 1.8 Vpp differential
     - buffer outputs, 50 fF load each
   * - DIV
     - out
     - CMOS
     - tank frequency over 16 in test mode, low otherwise
   * - CLK_REF
     - in
     - 16 MHz CMOS
     - tester reference
   * - RST_N
     - in
     - CMOS
     - counter reset, asynchronous
   * - SDO, DONE
     - out
     - CMOS
     - count, MSB first, one bit a CLK_REF cycle, and the 16-cycle frame

Modes
-----

.. list-table::
   :header-rows: 1

   * - EN
     - TEST
     - state
   * - 0
     - x
     - off: bias, tail, ladder and buffer currents off, prescaler off, DIV low, counter in reset
   * - 1
     - 0
     - normal: oscillates, buffer drives OUTP and OUTN, prescaler off, counter in reset
   * - 1
     - 1
     - test: prescaler on, the counter measures once RST_N is high and shifts the count out

Tuning
------

The synthesizer must clamp VCTRL to 0 to 1.45 V. Above that the lowest-tap pair's oxide can
pass 1.98 V at fast and hot corners, where the tail current and so the gate swing are largest. Below 0.4 V the curve folds back, but the frequency at 0 V lies above the
band (at least 2.521 GHz), so a loop that starts at 0 V climbs past the fold-back and locks.
The first plot shows every band code at tt from the model, with the transistor points of the
trimmed band. The second gives Kvco between the 0.2 V steps of the trimmed band at every
corner.

.. image:: tuning_codes.png

.. image:: kvco.png

Trim procedure
--------------

The band is trimmed once on the tester, at the operating temperature of the part, through the
test path. Each measurement is one frame of the counter.

1. Apply VDD, hold RST_N low, and set EN high with VCTRL at 0.9 V from a source of at most
   1 kohm. The control input is about 19.4 pF behind 0.45 kohm, so allow at least 1 us before the
   first measurement.
2. Set the band code B2..B0 to 0 and raise TEST. The prescaler starts, and the counter is held in
   reset until RST_N is high.
3. Run CLK_REF at 16 MHz and raise RST_N. The counter releases its reset on CLK_REF, waits 16
   cycles for the prescaler to settle, counts DIV over exactly 1024 cycles and then shifts the
   count out (frame timing below).
4. Read the 16 bits on SDO while DONE is high. The tank frequency is count x 250 kHz
   (count x 16 x 16 MHz / 1024).
5. Lower TEST, or RST_N, to end the measurement. Step the code and repeat from step 2 for codes 1
   to 7.
6. Keep the code whose frequency is nearest 2.442 GHz (count 9768), and lower TEST for normal
   operation.

A frame takes 1045 CLK_REF cycles from the release of RST_N, TEST or EN to the first DONE edge,
which is about 65.3 us at 16 MHz, so the eight codes take about 0.6 ms with the settling of
step 1. CLK_REF may stop between measurements. The counter starts again from its reset whenever
RST_N, EN or TEST goes low, so a stopped reference or a late EN never gives a short count.

Counter frame timing
~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - interval
     - CLK_REF cycles
     - time at 16 MHz
   * - reset release (two-flop synchroniser)
     - 2
     - 125 ns
   * - prescaler settling wait
     - 16
     - 1 us
   * - gate (DIV rising edges counted)
     - 1024
     - 64 us
   * - gate return to the reference domain
     - 3
     - 188 ns
   * - frame (DONE high, SDO MSB first, one bit a cycle)
     - 16
     - 1 us

SDO and DONE change on the rising edge of CLK_REF and are read by the tester on the next rising
edge. The flow constrains them to settle within 12.5 ns of it.

Characteristics
---------------

Every figure below comes from one ``.ci/run`` of commit 279a267 in a clean clone with an
empty HOME (``make check``, 8 cores, 2686 s). It gave SIGNOFF OPEN for jacl, with its four
planted faults caught, and SIGNOFF PASS for the drawn core, varactor array and bank. The source
column says what each figure is made from:

- extracted: the whole circuit on transistors, with the core, the varactor array and the bank
  from their Magic extraction and the other blocks from their schematics with estimated wire
  loads
- schematic: the block alone from its schematic
- model: ``model/jacl_model.py``, built from block runs at the same corner
- logic bench and routed logic: the counter in Icarus, and its routed netlist in OpenROAD at
  the slow and fast Liberty corners

The mismatch row gives the five fixed-seed samples at tt. The rows marked pending,
frozen_fmin and vctrl_step_dip, miss their limits and stand in signoff/pending, each with
three recorded attempts (doc/attempts). The stretch row kvco_ratio_stretch is missed at tt
(1.313 against 1.3) and gates nothing.

.. include:: characteristics.rst

Further figures of the same run, with the phase noise by term (written by the same
generator from the benches' logs):

.. include:: further.rst

The frozen rows trim each process at 27 C and 1.8 V and hold that code at the corner. The
lowest frequency is missed at ss_cold and ff_cold (2.4001 and 2.4049 GHz, above 2.400). The
highest frequency holds at ss_hot by 4 MHz. Three attempts on these rows are recorded in
``doc/attempts``.

Start-up
--------

The tank reaches 90 % of its final amplitude 21.7 ns after EN at ss_cold (extracted, same
run), with the tail gate driven by the bias's replica until the reference is up. The ladder
holds the varactor gates at VSS until its first timer (250 ns at tt, 340 ns at ss_hot) and
then connects them to VCTRL. Its tap filters stay bypassed until its second timer (510 to
980 ns at the corners), and every tap is within 1 % of its value 300 to 680 ns after EN
(ladder bench). The enable bench starts the whole circuit from EN with VCTRL at 1.45 V and
code 0, and the largest varactor gate-to-well voltage is 1.47 V at ss_cold, 1.68 V at tt,
1.59 V at ff_cold and 1.81 V at ss_hot, against 1.98 V. With EN tied high while VDD ramps in
100 ns, the taps are within 1 % after 230 to 710 ns at the corners (ladder bench,
ramp_settle_ns). With EN tied high, a slower supply ramp fails the start-up above, so EN must
rise after VDD.

.. image:: startup.png

Phase noise
-----------

The phase noise is a model estimate, because ngspice has no periodic noise analysis. It is
Leeson's equation, with the noise factor, Reff and the amplitude from ``.noise`` and the
driven core runs, plus the frequency noise that reaches the varactors at the offset: each
tap and the tap reference, the gate resistors, and the tail current through the varactors'
AM-to-FM conversion (measured with two whole-circuit transients a level). Further figures
above give each term at every corner, and doc/design_notes.rst says which parts come from
``.noise``, which from transients and which are assumed. The limit is held at ss_hot, where the
estimate is -114.2 dBc/Hz at 0.4 V, -115.6 at 0.9 V and -116.8 at 1.4 V, against -106 (and
the stretch goal of -112). The tail term (-116.9 dBc/Hz at 0.4 V) and Leeson's part (-119.5)
lead, and the taps and Rb together stay near -122. The highest sum at any corner is
-110.2 dBc/Hz at ff_cold and 0.4 V, where the tail and its AM-to-FM gain are largest.

.. image:: phase_noise.png

Supply pushing
--------------

The core, the ladder's reference and the logic share VDD. The normal bench at tt, code 4 and
0.9 V reads 2.4432 GHz at 1.62 V, 2.4342 GHz at 1.8 V and 2.4254 GHz at 1.98 V, a pushing of
-49.4 MHz/V (whole circuit with the core, varactor and bank extracted, ``signoff sim
signoff/jacl.toml normal --corner tt --at vdd=1.62,1.8,1.98`` on commit d19ee16). Noise on VDD
at an offset fm gives (Kpush vn / fm)^2 / 2 of phase noise, so VDD must carry less than about
45 nV/sqrt(Hz) at 1 MHz to keep its term 10 dB under -106 dBc/Hz, and 1 mV of ripple at 1 MHz
gives sidebands near -32 dBc. A separate, filtered analog supply is the integrator's choice.

Test path and counter
---------------------

- The counter's self-checking bench (Icarus, RTL) reads every code at 0.9 V and the two ends
  of the trimmed band at the model's tt frequencies within 0.88 counts, with no failed check.
  It covers CLK_REF stopped between measurements, TEST raised before EN, and RST_N and TEST
  low in the middle of the gate.
- The reset test gives no unknown output on the RTL or on the Yosys netlist of
  sky130_fd_sc_hd cells.
- The stock OpenROAD flow routes the counter with no violation, with 1.68 ns of setup slack
  (DIV at 5.5 ns) and 0.10 ns of hold slack over the slow (ss, 1.60 V, -40 C) and fast (ff,
  1.95 V, -40 C) Liberty, with a 5 % derate. No Liberty covers 1.62 V, 1.98 V or 125 C.
- The whole test path runs once on transistors at tt, with the counter's netlist in Icarus
  under d_cosim and CLK_REF at 1 GHz to keep the gate at 1.024 us. It read 155 counts against
  155.51.

Crossings
---------

Each block's shortest bench was also run at the crossings of the specification's ranges
(doc/crossings.rst, ``make crossings`` on commit 279a267, with the core, varactor and bank
extracted and the other blocks from their schematics). Every block works there. jacl_bias
takes 82.9 ns to start at ss devices with res and cap low, 125 C and 1.62 V, and 76.5 ns after
a 100 ns supply ramp at ff devices with res and cap low, 125 C and 1.62 V, against the 50 ns
that bias_startup holds at the corners (pending). The normal bench draws 16.0 mW at ff devices,
125 C and 1.62 V, where no limit applies because power is held at tt. The tank reaches 90 %
of its swing within 22.9 ns at every crossing, and the largest varactor oxide from EN is
1.89 V (ss devices, res and cap low, 125 C, 1.62 V). The ladder's taps are within 1 % 410 to
540 ns after EN and 350 to 460 ns after a 100 ns supply ramp, and its smallest loop margin is
66.4 deg (VB1, 125 C and 1.62 V).

Limitations
-----------

- Kvco 100 ns after a 100 mV control step is 7.5 to 11.8 % short of its settled value with a
  1 kohm source (vctrl_step, pending). The wells' share through the tap filters is 3 to 4 %
  and lasts a few microseconds. The rest is the control input's own pole, about 19.4 pF
  behind the source, the hold switch and 0.45 kohm of Rb, which the loop filter's last
  capacitor must count.
- A code trimmed once at 27 C does not cover the band at the cold corners. A frozen code
  falls about 0.44 MHz/K at ss, and together with a room trim that can sit half a band step
  off 2.442 GHz, that is more than the tuning range holds. The trim must be repeated at the
  operating temperature.
- jacl_bias takes 83 ns to start at ss devices with res and cap low, 125 C and 1.62 V, and
  77 ns after a 100 ns supply ramp at ff devices with res and cap low, 125 C and 1.62 V
  (doc/crossings.rst), against the 50 ns held at the corners.
- The phase noise is a model estimate. The tail's noise near twice the carrier, which the
  switching pairs turn into phase noise, is left out of it (doc/design_notes.rst).
- The model's frequency lies within 0.28 % of the transistors' (highest at ff_cold), inside
  the 0.5 % of model_frequency, so its tuning curves for every code stand for the
  transistors' to about 7 MHz.

Sizing tables
-------------

``tools/sizing_tables.py`` (``make update``) writes the gm/ID tables of the core, bank,
buffer and tail devices at tt, 27 C and ss, -40 C, the C-V table of one tied pfet_01v8 at
ss, tt and ff and at -40, 27 and 125 C, and the Q of one varactor instance. The plots are
``doc/tables/gmid.png`` and ``doc/tables/cv_varactor.png``. ``tools/tuning_fit.py``
(``make fit``) averages the C-V table over the gate swing with the model's describing
function and writes ``doc/tables/tuning_fit.txt``.

The plots above are made by ``tools/plot_datasheet.py`` and the characteristics table by
``tools/datasheet_table.py`` (``make plots``) from the run folders of the same ``.ci/run``.
