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
neither the bias reference nor the ladder reaches the frequency at 1 MHz. A replica of the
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
     - enables bias, core, ladder and buffer. The tank is at full swing within about 50 ns,
       and VCTRL reaches the varactor gates 250 to 360 ns after EN
   * - VCTRL
     - in
     - 0.4 to 1.4 V working, 0 to 1.45 V allowed
     - varactor gates through a transmission gate (200 ohm at most) and res_high_po, about
       19.4 pF behind 0.45 kohm, no DC load. Disconnected for about 250 to 360 ns after EN.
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

Every figure below comes from one ``.ci/run`` of commit d30808b in a clean clone with an
empty HOME (``signoff run signoff/jacl.toml``, 8 cores, 1685 s). Its faults check failed on
one planted fault, whose copy of the project could not find the counter's co-simulation,
which b4c30fd mended (doc/ci.rst). The ``.ci/run`` of 03fc8ad then gave the same values.csv,
with every check passing or open (SIGNOFF OPEN, 1792 s). The source column says what each
figure is made from:

- extracted: the whole circuit on transistors, with the core, the varactor array and the bank
  from their Magic extraction and the other blocks from their schematics with estimated wire
  loads
- schematic: the block alone from its schematic
- model: ``model/jacl_model.py``, built from block runs at the same corner
- logic bench and routed logic: the counter in Icarus, and its routed netlist in OpenROAD at
  the slow and fast Liberty corners

The mismatch row gives the five fixed-seed samples at tt. The rows frozen_fmin,
oxide_at_enable and phase_noise miss their limits and stand in signoff/pending.

.. include:: characteristics.rst

Further figures of the same run, with the phase noise by term (written by the same
generator from the benches' logs):

.. include:: further.rst

The frozen rows trim each process at 27 C and 1.8 V and hold that code at the corner. The
lowest frequency is missed at ss_cold and ff_cold (2.4023 and 2.4062 GHz, above 2.400). The
highest frequency holds at ss_hot by 4 MHz. Three attempts on these rows are recorded in
``doc/attempts``.

Start-up
--------

The tank reaches 90 % of its final amplitude 51.7 ns after EN at ss_cold (extracted, same
run). The core reaches full swing within about 50 ns, long before the ladder taps are up, so
the ladder holds the varactor gates at VSS and connects them to VCTRL only after its start
timer (about 250 ns at tt and 360 ns at ss_hot). The enable bench starts the whole circuit from
EN with VCTRL at 1.45 V and code 0, and the largest varactor gate-to-well voltage is 1.46 V at
ss_cold, 1.67 V at tt, 1.58 V at ff_cold and 1.81 V at ss_hot.

.. image:: startup.png

Phase noise
-----------

The phase noise is a model estimate, because ngspice has no periodic noise analysis. It is
Leeson's equation with the noise factor, Reff and the amplitude from ``.noise`` and the
driven core runs, plus the frequency noise of the ladder, the tap reference and every Rb
through each pair's Kvco, from one ``.noise`` run of the ladder with the array
(doc/design_notes.rst gives what is assumed). The limit is held at ss_hot, where the estimate
is -103.8 dBc/Hz at 0.4 V, -110.6 at 0.9 V and -110.3 at 1.4 V against -106. The core's
Leeson part is about -120 dBc/Hz. Each tap's own noise sets the rest, most of all VB1 through
pair 1 at the bottom of the range, and most of that comes from the ladder's reference current.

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
  of the trimmed band at the model's tt frequencies within 0.56 counts, with no failed check.
  It covers CLK_REF stopped between measurements, TEST raised before EN, and RST_N and TEST
  low in the middle of the gate.
- The reset test gives no unknown output on the RTL or on the Yosys netlist of
  sky130_fd_sc_hd cells.
- The stock OpenROAD flow routes the counter with no violation, with 1.68 ns of setup slack
  (DIV at 5.5 ns) and 0.10 ns of hold slack over the slow (ss, 1.60 V, -40 C) and fast (ff,
  1.95 V, -40 C) Liberty, with a 5 % derate. No Liberty covers 1.62 V, 1.98 V or 125 C.
- The whole test path runs once on transistors at tt, with the counter's netlist in Icarus
  under d_cosim and CLK_REF at 1 GHz to keep the gate at 1.024 us. It read 155 counts against
  155.5.

Crossings
---------

Each block's shortest bench was also run at the crossings of the specification's ranges
(doc/crossings.rst, ``make crossings`` on commit b4c30fd). Every block works there.
jacl_bias takes 83 ns to start at ss devices with res and cap low, 125 C and 1.62 V, against
the 50 ns that bias_startup holds at the corners. The normal bench draws 16.1 mW at ff devices,
125 C and 1.62 V, where no limit applies because power is held at tt. The ladder's smallest
loop margin there is 64.8 deg (VB1, ss devices with res and cap low).

Limitations
-----------

- The phase-noise estimate misses -106 dBc/Hz by 2.2 dB at 0.4 V control at ss_hot, where
  pair 1 carries about -190 MHz/V and VB1 37 nV/sqrt(Hz) of its own noise at 1 MHz.
- A code trimmed once at 27 C does not cover the band at the cold corners. A frozen code
  falls about 0.44 MHz/K at ss, and together with a room trim that can sit half a band step
  off 2.442 GHz, that is more than the tuning range holds. The trim must be repeated at the
  operating temperature.
- With VCTRL high at EN the varactor oxide passes 1.98 V for a few hundred nanoseconds. The synthesizer
  should hold VCTRL low for the first microsecond after EN, a case that has not been
  simulated.
- jacl_bias starts in 83 ns at the slow-devices, fast-passives crossing (doc/crossings.rst).
- The model reads up to 0.39 % low (ss_cold), because it leaves out the ripple of the wells
  and gates at twice the frequency.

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
