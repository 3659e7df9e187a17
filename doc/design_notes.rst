Design notes
=====

Each entry is a failure met while building the circuit, with its cause and the fix. Figures
are from the schematic at tt unless a corner is named. From "Drawn blocks filled the tank"
on, the core, the varactor and the bank are simulated from their extraction, and the other
blocks from their schematics. "Tuning fit put the lowest tap below ground" is from the
model fit alone.

Ladder top left open
--------------------

The first ladder had the reference current on one port and the top tap on another, so VB3
floated at -0.1 V in the first whole-circuit run. The ladder now takes the reference current
on VB3 itself.

Frequency crept for hundreds of nanoseconds after start
-------------------------------------------------------

With 350 uA into a 4 kohm ladder and 4 pF on each tap, the normal bench still moved by
0.025 % between 110 and 150 ns. The charge that the tank common-mode step puts on every gate
(Cc + Cv, up to 4.5 pF a gate) returns through the ladder, whose top tap is fed from a
current source and so sees the whole 4.5 kohm. The time constant was about 80 ns. The ladder
now runs at 1.05 mA with 1.5 kohm and no bypass caps, which gives about 28 ns and settles
within the benches' 0.02 % check.

Varactor Q near 3 in accumulation
---------------------------------

A small-signal run of the whole circuit (the method of the core bench) gave a tank
resistance of 160 ohm, against 270 ohm in the budget. The kit's pfet_01v8 model places a
fixed body network on every instance, whatever its width, so its Q falls with the width of
one device. The varactor Q table (doc/tables/q_varactor.txt, from tools/sizing_tables.py)
gives Q = 3.3 at 0.25 V gate to well and 2.3 at 0.5 V for one 330 um device, against 54 and
38 for a 20 um unit. Each pair is therefore an array of 20 um units, each with its own well
tie as it will be drawn, which raised the small-signal tank resistance to 239 ohm. The unit
netlist is typed out by tools/make_varactor.py.

Code 4 fell out of the band after the Q fix
-------------------------------------------

The lossy varactors had hidden part of their capacitance, so code 4 dropped from 2.456 to
2.352 GHz in the normal bench once the units were split. The pairs were resized for flat Kvco and the centring
cap was cut from 155 to 56 fF.

Top tap needs more than the slow supply allows
----------------------------------------------

The flattest Kvco at tt needs the top tap near 1.5 V, so the top pair's knee reaches the top
of the control range. The ILAD source then has 0.3 V of headroom at 1.8 V but none at
1.62 V, where its current drops by 15 to 24 % (bias bench). A tap of 1.42 V or less, the most the slow
supply allows, gave a Kvco ratio of 1.8 in a hand model from the C-V table. This limits
every slow corner and is listed in signoff/pending. The hand calculation (swing-averaged C-V
from the table, summed over the pairs) is not part of the project.

Reference current follows mobility
----------------------------------

The constant-gm reference gives 67 uA at ss_cold against 100 uA at tt in the bias bench, so
the tail runs at about 1.5 mA there (core bench). The first reference without cascodes also moved 8.4 % over the supply
range, which cascodes on both sides brought to 3 % or less, except ILAD at ss_hot.

Bias start-up too slow with cascodes
------------------------------------

In the bias bench the cascoded core took 60 to 90 ns to start from a kick on one node. The start-up node is now
precharged while EN is low and kicks all four bias nodes through EN-gated series devices. A
weak sense device had left the kick half on at ff_cold (ITAIL 14 % high, with a limit cycle),
which a wider sense device cured.

Restoring inverter stuck low
----------------------------

In the prescaler bench the squarer output rests near 1.07 V at tt, above a plain inverter's
trip point, so CLK only swung from 0 to 0.69 V. The restoring inverter now takes OUT on its nfet gate and has its pfet
gate coupled onto the IPRE bias, so it trips at the squarer's own operating point.

Buffer rest level at ss_cold
----------------------------

In the buffer block bench a 12 um follower with its gate at 0.75 VDD rested at 257 mV at
ss_cold, under the 300 mV floor. The follower was widened to 24 um and the gate raised to 0.78 VDD, which gives
345 mV in the same bench.

Bank switch oxide above the supply at ff_cold
---------------------------------------------

With the switch gates held at VDD, the on-switch gate to node voltage reached 2.06 V at
ff_cold (1.98 V supply) in the normal bench. Feeding each gate through 20 kohm brought it to
2.04 V. Most of the excess came at start-up. The tank common mode falls by about 0.17 V
within 2 ns as the oscillation builds, and the step reaches the on nodes through the MIMs
and pulls them 0.13 V below VSS, while the gate returns to VDD faster than the nodes do. In
steady state the ripple at twice the frequency still moved the gate 20 mV above VDD. A gate
that rests at VDD has the whole 1.98 V to its body, so any movement on top of it exceeds
the limit.

The second inverter of each code driver now runs from VON, 0.96 VDD from a res_high_po
divider, and the gate resistor is 60 kohm. The gate then rides down with the nodes on the
start-up step. The lower gate level cost about 5 % of on-state Q, which a ninth finger
restores. The extra off-state capacitance took 1.2 fF from the step, so the unit MIM grew
from 7.2 to 7.28 um, and the centring cap was cut from 23 to 15 fF to keep code 4 at
2.440 GHz. The bank bench, whose common-mode step of 0.20 V is larger than the whole
circuit's, gives 1.94 V at ff_cold, and the normal bench gives 1.93 V.

The off nodes rested below VDD/2, because the 2 um pfet that drives BN carries the node
dividers of every off unit (10 kohm in all on bit 2). An 8 um pfet raises the lowest off
node at ss_hot from 0.22 to 0.27 V in the bank bench. The switch's pd and ps had been given
as 12.9 um, against about 48 um for its strips. The corrected figures add about 2 fF at
code 0.

Bank Q from .ac depends on a numerical offset
---------------------------------------------

The .ac Q of one unit at ss_cold jumped between 55 and 66 as the gate level moved by 10 mV.
The on switch rests at zero drain-source voltage, and the sign of a 1e-14 V offset between
its nodes decides which node the model treats as the drain. Its 40/60 charge partition
(xpart = 0) then gives a different loss for each sign. The bank bench therefore takes q_on
from the fundamental of the pin current over 73 cycles of a code 7 transient, where the
switch swings both ways. Small-signal runs of the whole circuit, such as the core bench, can
carry the same uncertainty in the bank's share of the tank loss.

Loop gain short at ss_hot
-------------------------

The first core gave a small-signal loop gain of 2.4997 at ss_hot in the core bench, where the NMOS pair's gm
falls with mobility. Widening the NMOS pair from 120 to 140 um raised it to 2.56. The extra
capacitance moved code 4 from 2.439 to 2.416 GHz, which the centring cap took back (56 to
23 fF).

Normal bench not settled at ss_cold
-----------------------------------

The gate and ladder time constant is about 38 ns at ss_cold (res high), against 28 ns at tt,
so the normal bench's halves differed by 0.052 % at 110 to 150 ns. The benches now wait
190 ns after start and 115 ns after each step.

Kvco ratio spread with mismatch
-------------------------------

One of five mismatch samples at tt gave a Kvco ratio of 1.77. An operating-point probe of the
same samples showed every tap 8 % low in that sample (VB3 at 1.37 V against 1.50 V) together
with 8 % less supply current, so the spread comes from the constant-gm reference, whose
current moves with the threshold mismatch of its core pair over only 97 mV across its
resistor.

Kvco ratio 3.5 at the slow corners with the wells on VCTRL
-----------------------------------------------------------

With the wells on VCTRL the top tap had to sit near 1.5 V at 27 C and higher when hot, which
a 1.62 V supply cannot give, and the lowest-tap pair inverted inside the range when hot. The
resonator now has its gates on VCTRL through Rb and its tied source, drain and n-well on the
ladder taps, so no tap has to exceed the control range and Kvco is negative. With ideal tap
sources, a whole-circuit schematic sweep of this orientation outside the benches (2.7 nH,
pairs of 12, 4 and 5 units) gave a ratio of 1.18 at tt, 1.19 at ss_cold, 1.15 at ss_hot and
1.28 at ff_cold.

Tuning fit put the lowest tap below ground
------------------------------------------

The first run of tools/tuning_fit.py, with no bounds, chose a lowest tap of 0.158 V at 27 C,
which is -9 mV at 125 C, and an oxide of 1.99 V at ss_hot. The fit now refuses a lowest tap
under 50 mV at 125 C, a top tap over 1.42 V at -40 C and an oxide within 50 mV of the limit.

Frequency still moving 45 ns after a control step
-------------------------------------------------

A trial sweep of the schematic with 100 ns after start and 45 ns after each step had window
halves 0.05 to 0.2 % apart. The control node settles with a time constant of about 28 ns at
tt (the 1 kohm source with 2 pF, and six gates of Cc + Cv behind Rb), and about 40 ns at
ss_hot with the larger array. The trim bench then waited 200 ns after start and 120 ns after
each step, which later proved short (see the last entry).

Band spread wider than the bank's reach
---------------------------------------

At code 4 and 0.9 V a schematic trial with ideal taps put ss_cold 114 MHz above tt and ff
devices at 125 C and 1.62 V 139 MHz below it, so a 40 MHz step could not reach the band at
both ends with a code to spare. The unit MIM is now 9.4 um a side with a 12-finger switch. In the last clean-clone
run the steps are 34 to 45 MHz at tt, 44 to 60 MHz at ss_cold and 30 to 39 MHz at ff_cold,
and the trim picks codes 3 to 6 over the corners.

Drawn blocks filled the tank
----------------------------

The extracted core adds about 150 fF across the tank (TP-TN 92 fF inside the rows, and the
tail and substrate) and the extracted varactor about 107 fF (mostly gate to tap), so with the
larger bank code 4 at tt fell to 2.388 GHz at 2.2 nH. At 2.1 nH the lower tank resistance
took the loop gain at ss_hot to 2.40. Raising the bias reference's tail sink from four to 6.5
units brought it back but slowed the bias start-up at ss_hot to 49.2 ns, so the reference
stays at four units and the core's tail mirror carries the ratio instead. The drawn bank
then added about 90 fF at code 4 and took code 4 at tt to 2.405 GHz at 2.05 nH.

Frequency falls with the tank amplitude
---------------------------------------

In the normal bench at tt, 2.05 nH, the tail at 3.45 mA gave 2.4489 GHz and 1930 mVpp on the
tank, and at 4.6 mA it gave 2.4046 GHz and 2265 mVpp, about -0.13 MHz per mV of swing. The
larger swing raises the tank's large-signal capacitance; which block carries most of it was
not separated. The coil went to 1.97 nH and the tail mirror to 49:1, which put code 4 at tt
at 2.4445 GHz with a loop gain of 2.70 at ss_hot. The same sensitivity moves the frequency with the tail
current over process and temperature, which widens the band spread that the bank must
reach.

Extracted whole-circuit runs too slow
-------------------------------------

Magic writes every finger as its own device, so the extracted core and varactor held about
960 MOS instances against 60 in the schematic, and a 950 ns trim transient did not finish in
15 minutes. tools/merge_fingers.py folds the parallel fingers of each device back into the
schematic's own instances and keeps every extracted capacitor, and the configuration
simulates that netlist. The same transient then runs in about 3 minutes.

Frozen code drifts more than the tuning range
---------------------------------------------

At a fixed code the frequency falls about 1.2 to 1.6 MHz/K (tt, code 4, 0.8 V: 2.635 GHz at
-40 C, 2.526 GHz at 27 C and 2.406 GHz at 125 C in the 2.7 nH trial), about 120 MHz either
way, while each side of 0.9 V covers about 80 MHz. With the taps tracking the C-V knee the
varactor array itself is flat within 3 fF over temperature in the fit. Moving the taps'
temperature coefficient away from the knee shifts the whole curve along VCTRL by about
19 MHz per 0.1 V, so it cannot absorb the drift without moving the curve out of the range.
The core's small-signal operating-point capacitance moved by only 55 to 62 fF, which was
first taken as its whole share. The next entries give the measured split and two attempts
on the drift.

PMOS pair gate charge made most of the drift
--------------------------------------------

The drift was split by block in a scratch whole-circuit deck (extracted core, varactor and
bank) with a zero-volt sense source between the tank and each block. The fundamental of each
block's current over the tank voltage gives its large-signal capacitance. At ss, code 5 and
0.9 V, from -40 to 125 C at 1.62 V, the frequency fell by 153.1 MHz. The core took
+258 fF of it (147.8 MHz), the varactor array with its ladder +9.3 fF (5.3 MHz), and the
bank and the buffer nothing measurable. The supply step from 1.62 to 1.8 V at 27 C added
-10.6 MHz, again nearly all in the core. Inside the core the 320 um lvt PMOS pair moved by
+224 fF and the NMOS pair by +37 fF. As the threshold falls and the tail current rises by
about 55 % with temperature, the wide PMOS pair spends more of each cycle inverted or in
triode, and its gate charge over the swing grows. The small-signal figure misses that.

The PMOS pair is now 160 um (32 fingers of 5 um), the NMOS pair runs at L = 0.15 um to hold
the loop gain, and the centring MIM grows from 2 to 13 um a side to bring code 4 back. The
drift from -40 to 125 C fell to -72.5 MHz (core +126 fF) and the supply share to -5.9 MHz.
The loop gain at ss_cold fell from 2.84 to 2.57, and start-up at ss_cold rose from 49.9 to
51.5 ns. Before the change the frozen code missed fmax at ss_hot by 64 MHz and fmin at
ss_cold and ff_cold by 13 and 32 MHz. With it, the frozen rows are within a few MHz at every
corner (signoff/pending gives the figures of the last run). Because the trim can leave the
code up to half a band step (about 20 MHz) off 2.442 GHz, those few MHz are not a margin.

Higher Kvco for the frozen code, not taken
------------------------------------------

A trial on the design before the PMOS change raised the magnitude of Kvco by 1.45 to 1.7 times, with pairs
of 36, 11 and 16 units a side, Rb about 2.4 kohm, a 1.22 nH coil, a 260 um NMOS pair and a
79:1 tail. The frozen code's drift fell to -0.6 to -0.7 MHz/K, fmin at ss_cold reached
2.342 GHz and fmax at ss_hot 2.480 GHz, 3.5 MHz short, because the room trim fell on a near
tie between two codes. The loop gain at ss_hot was 2.53 and the power at tt 15.6 mW, both at
their limits, and every window of the normal, trim and frozen benches failed the 0.02 %
settling check (0.026 to 0.074 %), because the larger array loads VCTRL and the ladder pins
2.5 times more. The figures were read from the waveforms of those failed runs. The trial was
not taken. Raising Kvco further needs more core current than the 16 mW allow at this coil Q,
and faster ladder pins.

Filtered ladder pins halved Kvco
--------------------------------

The first ladder with loop stability and noise met had a 0.8 Mohm, 2 pF filter at each pin
(1.6 us). In the trim bench the Kvco ratio was 2.38 at tt and the trimmed band spanned only
86 MHz from 0.4 to 1.4 V, because each well sits on 1 to 2.5 pF of gate capacitance and
followed every VCTRL step by about half for microseconds. The pin feed is now 5 kohm, which
recharges the wells within about 25 ns, and the common tap noise is back over its budget
(signoff/pending).

Start-up slowed by the wider tail
---------------------------------

With the tail mirror at 49:1 and L = 0.5 um the tail gate was about 10 pF, which the 67 uA
of the bias reference at ss_cold slews only slowly, and the startup bench gave 107.8 ns at
ss_cold. The tail and its diode are now at L = 0.25 um (51:1), which cuts the gate to about
2.5 pF, and start-up takes 49.9 ns. The shorter devices give about 5 % less tail current
than the ratio, and the loop gain at ss_hot is 2.65.

Trim windows not settled after three time constants
---------------------------------------------------

With the larger array the VCTRL node settles with a time constant of about 44 ns, and after
120 ns the two halves of a window still differed by 0.022 to 0.025 % at every corner. The
trim bench now waits 180 ns after each step and 225 ns after the start.

Trim and frozen runs too long for CI
------------------------------------

Each trim run held 3.6 us of transient at a 5 ps step, about 20 CPU minutes at tt
(``signoff sim signoff/jacl.toml trim --corner tt``), and CI took 46 minutes. Three things
changed.

- The step is now 10 ps. The trapezoidal rule turns w into (2/h) atan(w h / 2), so a fixed
  step reads a resonance low by (w h)^2 / 12, 0.056 % at 5 ps and 0.22 % at 10 ps near
  2.6 GHz. ``jacl.measure.trapezoidal_frequency`` inverts that map. On the same code run at
  tt the corrected frequencies of 5 and 10 ps agree within 0.04 MHz (2614.34 MHz for code 0
  at both steps), while 20 ps reads 5.6 MHz high after correction and loses 0.7 %
  of swing, so 10 ps is kept. A lossless ngspice tank in the tests holds the correction to
  0.01 %.
- A code step settles within 0.001 % in 60 ns, so code steps wait 80 ns, not 180.
- A control step left a residual of about 0.5 MHz after 180 ns, because the wells recover
  with a 43 ns time constant, while a fresh start at the level is within 0.04 MHz after
  225 ns. Every control level is now its own short transient, four at a time. The Kvco
  ratio at tt moved from 1.395 (stepped) to 1.406 (fresh starts), and the unused 0.2 V level
  is gone.

The trim run at tt then took 10.3 CPU minutes and 3.6 minutes of wall time (the same
command). The frequencies of the normal and trim benches carry the same correction, and
the test-mode bench runs at 10 ps too (settle time 9.16 ns against 9.34 ns at 5 ps). The
codes now step in one transient rather than two, the frozen bench runs only the six levels
of the working range, and the sizing tables run side by side, which took the build from
about 2 minutes of tables to 40 s. ``.ci/run`` in a clean clone then took 26.0 minutes.

With the filtered tail and taps, the control hold and their benches, CI grew to 47 minutes
(47abde3). The test path, about 7 CPU minutes alone, started 29 minutes into the spec check,
because signoff starts runs in the order of the rows and the project rows come after the
locked ones. The long project rows now come first, which gave 44.8 minutes (279a267). A
start wait of 150 ns instead of 225 ns in every trim window was tried at tt, ss_cold and
ss_hot. It moved every control level's frequency up by 0.1 to 0.3 MHz and the Kvco ratio by
+0.003 to +0.006 (1.313 to 1.319 at tt), so the fresh starts are not settled there, and the
wait stays at 225 ns.

Varactor oxide above the limit at enable
----------------------------------------

Every bench started the ladder from its operating point, so a start from EN with VCTRL
already high was never simulated. The enable bench does that with VCTRL at 1.6 V and code 0.
The core reaches full swing about 50 ns after EN, while VB1 takes about 50 ns and VB3 about
200 ns to come up from VSS (ff_cold, 1 us run). In that window each pair sees VCTRL plus its
gate swing over a well still near VSS, and the largest gate-to-well voltage is 2.19 to
2.38 V over the corners against 1.98 V. Holding the tail until the taps are up would break
the 100 ns start-up at ss_cold, so the fix must bring the taps up within the core's start.

The varactor gates now hang on VCI, which the ladder holds at VSS through an nfet until a
start timer releases it (about 250 ns at tt, 360 ns at ss_hot), and which then follows VCTRL
through an lvt transmission gate. A plain nfet switch would be open at ss_cold, where VCTRL
near 0.9 V leaves it and a standard pfet below threshold at 1.62 V. The gate measures at most
164 ohm from 0 to 1.45 V at ss_cold. The allowed VCTRL range is lowered to 0 to 1.45 V, which
bounds the oxide at fast and hot, and the enable bench raises EN with VCTRL at 1.45 V.


Model read high where the core switches hardest
-----------------------------------------------

The first model balanced the fundamental only. Against the transistors at the trimmed code
it read +0.17 % at tt, +0.51 % at ff_cold and -0.32 % at ss_cold (``signoff sim
signoff/jacl.toml model`` at each corner). Taken at the amplitude of the transistor run, its
error followed the third harmonic of the tank voltage (3.6 % at tt, 4.6 % at ff_cold, 0.2 %
at ss_cold) and matched -1/2 sum (n^2 - 1) (V_n/V_1)^2 within 0.05 %, which is
Groszkowski's shift. The core drive now runs on the coil with the rest of the tank's
capacitance beside it, records V3/V1 and V5/V1, and the model takes the shift at its own
amplitude, scaled by the ratio of the driven tank's capacitance to its own. The errors went
to -0.09 % at tt, -0.39 % at ss_cold, -0.12 % at ss_hot and +0.16 % at ff_cold.

Model frequency depends on how the core drive loads the common mode
-------------------------------------------------------------------

The core drive reaches the tank through 25 ohm and 20 pF a side, which loads the tank
common mode at twice the frequency with about 12 ohm. In the whole circuit that load is the
array's and the bank's capacitance to ground (2.43 pF both sides together at tt, from an .ac
run of the passive blocks). With a floating source and the measured split of the shunt into
floating and grounded parts, the model read 0.23 to 0.68 % low at every corner (0.68 % at
ff_cold, 0.4 V), so the 25 ohm drive is kept. A part of what the small-signal model leaves out
is the ripple of the varactor wells at twice the frequency. The two sides of a pair sit at
different points of the C-V curve, so the well takes a current at 2f. A whole-circuit run at
ff_cold and 0.4 V with 1 nF from each tap to ground read 0.25 % lower than the circuit as
built. The model does not hold the wells' or the gates' ripple at 2f, and its agreement at
ss_cold (0.39 %) is the closest to the limit.

Phase noise set by the taps, not the core
-----------------------------------------

The model's phase-noise estimate at ss_hot is -89.9 dBc/Hz at 1 MHz and 0.4 V control, and
-100.7 dBc/Hz at 0.9 V. Its Leeson part is about -120 dBc/Hz. The rest is frequency noise from
the ladder taps. At 0.4 V pair 1 alone carries about -190 MHz/V, and VB1 has about
150 nV/sqrt(Hz) at 1 MHz (ladder bench, tt), which gives about -94 dBc/Hz on its own. The
ladder bench's budget held only the mean of the three taps (44 nV/sqrt(Hz) at tt), but the
pairs' slopes differ by a factor of ten across the range, so each tap's own noise counts. The
ladder must come down by about 15 dB at 1 MHz, and phase_noise stands in signoff/pending.

Counter increment too slow for DIV at the slow corner
-----------------------------------------------------

The stock flow maps ``count + 1`` onto a ripple chain of half-adder cells, which took 7.8 ns
at ss, 1.60 V and -40 C against the 5.5 ns DIV period. With the half-adder map turned off in
flow/config.mk, synthesis builds a faster increment and the routed design has 1.68 ns of
setup slack at the slow corner.

What the phase-noise estimate takes from simulation and what it assumes
-----------------------------------------------------------------------

The model bench writes the estimate as Leeson's equation plus the frequency noise of the taps,
the gate resistors and the tail current, at 1 MHz and over 10 kHz to 10 MHz. It prints each
term on its own at 0.4, 0.9 and 1.4 V control, and the sum at each level.

From ``.noise`` at the corner:

- the core's differential noise current at the carrier, from the core with its bias at the
  enabled operating point, and its 1/f corner from the same sweep (the highest frequency at
  which the noise power is twice its carrier value)
- the frequency noise of the ladder, the tap reference and every Rb, from the ladder with the
  varactor array, whose output is the sum of each pair's Kvco times its mean gate voltage less
  its tap. Noise that is common to the taps and noise of each tap alone are therefore counted
  with their correlation. Further analyses of the same deck weigh one tap alone, and the gates
  of a second array whose taps are quiet sources at the ladder's DC voltages. They split the
  term for the table below and do not enter the sum.
- the tail's current noise, from jacl_bias and the core's tail mirror with the tail node held
  at its running voltage by a 0 V source and read through a CCVS. The tank pins are held at
  VDD, so the PMOS pair is off and only the mirror's current flows in that source.

From ``.ac`` and transients at the corner:

- the tank's loss conductance (coil, array, bank, buffer and wiring from ``.ac``), which sets
  Reff, the loaded Q and the noise of the tank itself
- the amplitude, where the core's fundamental conductance from the driven runs cancels the
  tank's
- the AM-to-FM gain, from two whole-circuit transients a level in the trimmed band over the
  same window, the second with 0.2 mA more into the tail node from the start, so the drift
  after start-up cancels. In a longer run at ss_hot and 0.4 V, with the current stepped in
  at 249 ns and set against a run without it, the shift settled within about 170 ns. Its last
  8 % relaxed with about 60 ns, which puts the gain at 1 MHz within about 1 % of the
  difference.
- the tail's running voltage, the mean over that window of the run without the added current

Assumed:

- the noise factor is 1 plus the core's noise over the tank's, both at the operating point.
  The oscillating core switches and is quieter than that over part of each cycle, which
  ngspice can't show because it has no periodic noise analysis
- the 1/f corner of the core's noise stands for the corner of Leeson's 1/f^3 region. The
  tail's noise near twice the carrier, which the switching pairs turn into phase noise, is left
  out, and only its noise near the offset is counted, through the AM-to-FM gain. A hand bound
  from the tail term of the noise factor in "Physical processes of phase noise in
  differential LC oscillators" (Rael and Abidi, the section on the tail current source),
  gamma (4/9) gm R with gamma = 1, gm at 20 times the tail's 4.2 mA and R = 212 ohm at ss_hot,
  adds at most about 7.9 to the noise factor of 6.8 that the model bench prints there. That
  would raise Leeson's part by about 3.4 dB and the sum at 0.4 V from -114.2 to about
  -112.9 dBc/Hz, still under the stretch goal
- the pairs' slopes are those of the model at its own amplitude, and the AM-to-FM gain is the
  settled one from the transients, both taken as constant over the offsets
- the ladder and the bias share no device, so the tail's frequency noise adds to the taps' in
  power
- VCTRL is a quiet source, because the loop filter's noise belongs to the synthesizer

Before the tail and tap filters, at ss_hot with the trimmed code 2 (model bench, dBc/Hz at 1 MHz
unless noted; the present terms are in the datasheet):

.. list-table::
   :header-rows: 1

   * - term
     - 0.4 V
     - 0.9 V
     - 1.4 V
   * - Leeson
     - -119.7
     - -119.8
     - -120.0
   * - tap 1
     - -105.6
     - -112.8
     - -125.7
   * - tap 2
     - -128.7
     - -118.1
     - -120.6
   * - tap 3
     - -114.5
     - -121.0
     - -113.1
   * - Rb and gates
     - -119.4
     - -124.9
     - -126.7
   * - taps and Rb together
     - -103.9
     - -111.2
     - -110.8
   * - tail through AM-to-FM
     - -89.0
     - -90.1
     - -92.3
   * - sum
     - -88.9
     - -90.0
     - -92.2
   * - AM-to-FM gain (MHz/mA)
     - -21.5
     - -18.9
     - -14.5
   * - tail noise (nA/sqrt(Hz))
     - 2.33
     - 2.35
     - 2.36

The tail term lies about 15 dB above the taps and Rb together, so the estimate misses the
specification's -106 dBc/Hz by about 17 dB and phase_noise stays in signoff/pending. The tail
node ran 273 to 297 mV below VDD.

Common tap noise from the ladder's core and the VB3 sink
--------------------------------------------------------

At ss_hot the mean of the three taps had 71 nV/sqrt(Hz) at 1 MHz (ladder bench). A
per-device ``.noise`` run split it as follows:

- 47 nV/sqrt(Hz) from the core's PTAT current. A current error common to both loops cancels in
  the mean only while both loops track it, and M1, in triode at 48 mV when hot, had so little
  gain that the VB1 loop crossed over at 1.3 MHz against 4 MHz for VB3.
- 39 nV/sqrt(Hz) from the VB3 sink chain, which ran at one and two units in l = 1 standard
  NMOS, dominated by 1/f noise.
- the rest from the loop amplifiers' input pairs, R1 and R3, the VB1 source and E.

M1 is now 160 um wide. The VB1 offset current, the VB3 sink (a 1:1 mirror at l = 2 with
0.3 V of degeneration), the anchor and the loop amplifier tails run at four to eight units.
With four times the amplifier current the Miller zero and the mirror poles moved down and the
margins fell to 31 to 50 deg, so each loop got a nulling resistor in series with one of its
compensation caps and a larger zero cap. The larger VL3 capacitance made the disable slow,
so Mof3 is stronger and VL3 has its own pull-down. The mean tap noise is now 15 to
25 nV/sqrt(Hz) over the corners, every margin is at least 70 deg, the taps moved by less than
1 mV and the ladder draws 0.46 mA at tt (0.15 mA before), which takes the macro from 11.07 to
11.63 mW (normal bench at tt). VB1 and VB3 alone stayed at about 194 and 174 nV/sqrt(Hz) at
ss_hot, and the model's phase noise at 0.4 V went from -89.8 to -89.0 dBc/Hz while 0.9 V went
from -100.8 to -103.9 dBc/Hz (model bench at ss_hot).

Each tap's own noise from the ladder's reference
------------------------------------------------

With the mean of the taps at 25 nV/sqrt(Hz), VB1 and VB3 still had 194 and 174 nV/sqrt(Hz) at
1 MHz at ss_hot, and the model's phase noise at 0.4 V was -89.0 dBc/Hz. About 190 nV/sqrt(Hz)
of VB1 came from the core reference, whose current noise moves VB1 = E - I R1 and
VB3 = E + I R3 in opposite directions. That cancels in the mean but not through the pairs,
whose slopes differ by a factor of ten across the range. The core now has a 64:1 emitter
ratio, 14 units a branch, a 20 times wider amplifier and 0.3 V on each mirror's source
resistor. The wider amplifier cut the core loop's margin to 34 deg, so PG has 10 pF with a
series zero resistor. The larger PG slowed start-up and disable, so the kick is three times
stronger and the PG pull-up wider, and VL1 has a clamp because Cz1 coupled it below VSS at
disable. VB2's divider is 33 kohm, so that VB2 settles with VB3. VB1 and VB3 are now 37 and
41 nV/sqrt(Hz) at ss_hot, every margin is at least 75 deg, the taps moved by less than
1.1 mV, and the ladder draws 0.94 mA at tt (12.49 mW for the macro in the normal bench). The
model's estimate at ss_hot is -103.8 dBc/Hz at 0.4 V, -110.7 at 0.9 V and -110.3 at 1.4 V, so
the limit is still missed by 2.2 dB. The rest is the core reference. Meeting it with current
alone would take about 1.4 mA more at ff_cold. A linear filter on the reference can't settle
VB1 to 1 % within 1 us unless its corner is above about 1.6 MHz. An 8 kHz RC on the gates of
ME, Mu1 and Mps in a scratch run reached -107.4 dBc/Hz, but it needs a start-up bypass, which
is a change of the architecture and is not made.

Tail drive released on a slow edge
----------------------------------

The first tail-gate drive switched the replica loop and its sink off from one NOR gate fed by
an RC delay, so the gate output crossed the supply over about 15 ns. For that time the sink
was half off while the switch from the replica's drain to GTAIL was still closed, and the
replica pulled GTAIL up. At ss_cold GTAIL ended 47 mV above ITAIL and the tail came out about
40 % low, to recover only with the 200 kohm and 50 pF filter (several microseconds). Two
inverters now square the release edge, so the switch and the sink open together.

Replica drive copied the reference's overshoot
----------------------------------------------

With the drive ended about 10 ns after the reference flag, the tail sat at the level that the
reference had during its overshoot (169 uA against 68 uA at ss_cold, 35 ns after EN), and the
filter kept that error for microseconds. The overshoot came from the start-up node S, which
the kick devices pulled down to about 0.2 V at the EN edge, so the kicks only acted once the
weak pull-up had restored S, and then drove NB past its final value. S now has a 72 fF MIM
capacitor to VDD and a pull-down four times as strong, which put the reference at 90 % in
about 12 ns at ss_cold (27 ns before). The drive also ends about 70 ns after the flag at
ss_cold, so the reference has settled when GTAIL is let go.

The same capacitor first went from S to VSS. The supply-ramp case of the bias bench then
took 105 ns at ss_cold and 204 ns at ss_hot, because the sub-uA pull-up had to charge it
before any kick could act. Tied to VDD, it carries S up with the supply.

Switch leakage through the gate filter
--------------------------------------

A transmission gate from the replica's drain to GTAIL left GTAIL 3 mV above ITAIL at ss_hot
with the drive off. After release the replica's drain sits at VDD, and its pfet leaked
10.6 nA into GTAIL, which the 200 kohm turns into a tail error of about 4 %. The switch is
now an nfet alone, and the GTAIL pull-up is a long device. Any leakage on GTAIL must stay
well under 1 nA for the same reason.

Tap noise through a 5 kohm pin feed
-----------------------------------

With the 5 kohm feed and about 2 pF on each pin, the taps' own noise at 1 MHz at ss_hot was
37, 29 and 41 nV/sqrt(Hz) on VB1, VB2 and VB3 (ladder bench), most of the phase noise. Each
pin now has a 100 kohm res_high_po in series and a MIM bypass of about 59, 25 and 29 pF to VSS
(corner near 27 kHz), sized from the effective gate-to-well capacitance of each pair so that
the Kvco dip after a control step stays under 5 % at cap low. The same run now gives 1.4, 2.7
and 2.8 nV/sqrt(Hz). A switch across each filter resistor is closed from EN until a second
timer opens it (about 530 ns at tt, 740 ns at ss_hot), so the loop outputs charge the bypass
caps directly. With the noise filtered, the core amplifier's tail and the VB1 amplifier's tail
are halved, and the ladder draws 877 uA at tt against 939 uA.

VB2 stepped when its start-up feed opened
-----------------------------------------

VB2 has no loop of its own, and the divider alone (6.6 kohm) charges 25 pF with a 165 ns time
constant. The first start-up feed was a second divider at a quarter of the impedance, switched
in from VL3 and VL1 while the bypass was closed. It gave three failures in the ladder bench.

- The switch resistance shifted its ratio, so VB2 stood 1 to 5 % off and crept back through
  the filter (settle_ns of 2 to 9 us).
- The timer's slow edge opened the top switch tens of ns before the bottom one, which pulled
  VB2 toward VL1 by 1.5 %.
- Its 110 uA moved VL1 by 0.6 mV through the finite gain of the VB1 amplifier, which is 1.2 %
  of VB1 at ss_hot, and VB1 kept that error on its filter when the feed opened.

The divider now has four copies a side all the time, and a transmission gate across the VB2
filter resistor closes with the other bypass switches, so the loads of VL1 and VL3 do not
change when the filters open. The gate is lvt, because a standard gate at mid-rail stayed open
at ss_cold and left VB2 18 % low. Two more inverter stages sharpen the timer's edge. The
divider's extra 83 uA is paid back by the halved amplifier tails.

Loops lost margin with the bypass closed
----------------------------------------

With the bypass caps hung straight on the loop outputs, the VB3 loop had 61 degrees of phase
margin at ff_cold and the VB1 loop 66 degrees at ss_hot (ladder bench, bypass state). A
res_high_po of about 0.3 kohm on VB1 and 0.65 kohm on VB3 in series with each switch puts a zero
near the crossover. Both states now hold at least 73 degrees at the four corners.

Kvco dip after a control step set by the control input's pole
--------------------------------------------------------------

With the tap filters in, the VCTRL step bench (whole circuit with the core, varactor and bank
extracted) gave a dip of 17.3 % at 0.4 V and 12.0 % at 1.4 V at tt, and 12.5 % and 9.7 % at
ff_cold, against 5 %. The wells follow the step through
Cv by only 3 to 4 %, as sized. Scratch runs at tt with every well held by an ideal 10 nF still
read 14.7 % and 8.8 %, so most of the dip was the gates' lag. Pair 1's gates charged through
Rb with about 23 ns, two to three times slower than pairs 2 and 3, and at 0.4 V pairs 2 and 3 pull
against pair 1, so its lag counted 1.7 times.

These causes were ruled out in the same scratch runs:

- The tank's start-up disturbance on the wells, which relaxes through the tap filters. A step
  at 849 ns instead of 249 ns after the start gave the same change within 0.06 MHz.
- GTAIL, which moved by less than 0.01 mV. The amplitude fell by 9 mV of 1.19 V and follows
  the gates.
- The hold switch and the ladder's loops. VCI stayed within 0.06 mV of VCTRL, and VL1, VM2
  and VL3 within 0.02 mV.

Pair 1's Rb is now 1.55 kohm (res_high_po, l = 0.8 um), so every pair's Rb (Cc + Cv) is near
8 to 10 ns. The dip fell to 8.4 % and 9.3 % at tt (``signoff sim signoff/jacl.toml vctrl_step
--corner tt``, extracted), and the lower Rb brought the phase-noise estimate at ss_hot from
-113.7 to -114.2 dBc/Hz (model bench). What remains is one pole of about 31 ns, the bench's
1 kohm source and the gates' Rb into about 19.4 pF, plus the wells' share. The row needs that
pole under about 24 ns, which the source and the hold switch alone nearly use up, so it stays
in signoff/pending. The three attempts are in doc/attempts (vctrl_step_dip).

Bias start slow at 1.62 V with fast passives and hot
-----------------------------------------------------

jacl_bias takes about 83 ns from EN to 90 % of its tail current at ss devices, res and cap
low, 125 C and 1.62 V, against 50 ns (bias bench, schematic). Scratch copies of the bias
bench's EN case at that crossing, with the tail gate filter and its drive in place, show the current at 75 % within
30 ns and then a creep of NB from 0.82 to 0.87 V over about 150 ns. The same crossing at 1.8 V
starts in 28.9 ns, so the creep is a headroom effect. The supply-ramp case at ff devices with
res and cap low, 125 C and 1.62 V creeps the same way (76.5 ns), with VCP at 0.58 V against
0.43 V settled when the replica drive lets go:

- VCN, the NMOS cascode gate, sits at 1.44 V, 0.18 V under VDD, because XMnvn (w = 1 um,
  l = 4 um) needs a large gate voltage for its 12.5 uA at ss and 125 C. XMpvn is then in
  triode, and VCN follows PB instead of a current.
- VCP overshoots to 0.36 to 0.41 V after the kick ends (0.29 V settled), which leaves the
  PMOS mirrors at the edge of triode while NB creeps.

Four scratch changes were tried at the crossing. Doubling the VCP branch gave 61 ns, and
four times gave 63 ns. Doubling every PMOS mirror and cascode gave 94 ns, because the larger
gates slowed the start. A stronger VCN diode (w = 2 um, l = 2 um) gave 67 ns, but it lowered
VCN by about 0.3 V and raised the reference's settled current from 171 to 252 uA at the
crossing and from 102 to 197 uA at ss_hot, so it moves the NMOS side of the reference off its
operating point and is not a fix. Mending the creep means re-centring the reference's
cascode biases for 1.62 V at every corner and re-running the core and the trim on the new
tail, which has not been done. crossing_bias_startup stays in signoff/pending.

Taps slow to settle after a supply ramp when hot
------------------------------------------------

With EN tied high while VDD ramps in 100 ns, the ladder bench's taps took 1290 ns to reach
1 % at ss_hot and 6.2 us at ss devices, res and cap low, 125 C and 1.62 V, against 300 to
660 ns from EN. In the ramp case the VB1 loop overshoots to about 200 mV around 300 ns, and
the filter bypass opened at 518 ns at the crossing with VB1 still 1.9 mV above the loop's
output. VB1 sits near 50 mV when hot, so 1 % is 0.5 mV, and the rest decayed through the
100 kohm pin filter and CB over about 5 us. The bypass timer's resistor is now 345 um long
instead of 265 um, which opens the bypass about 700 ns after EN at tt and 980 ns at ss_hot.
The ramp case then settles in 709 ns at ss_hot and 461 ns at the crossing, and the EN case
is unchanged (ladder bench, schematic, ``signoff sim signoff/jacl.toml ladder`` and the
crossing run).
