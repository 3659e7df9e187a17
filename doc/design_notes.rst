Design notes
============

Each entry is a failure met while building the first schematic, with its cause and the fix.
Figures are from the schematic at tt unless a corner is named.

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
ff_cold (1.98 V supply) in the normal bench, because the tank's common-mode ripple reaches the switch nodes
through the MIMs and pulls them 0.12 V below VSS. Feeding each gate through 20 kohm lets it
follow part of the ripple and brought the figure to 2.04 V. The row is still missed at
ff_cold.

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
