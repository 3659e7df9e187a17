Layout
======

The core (``jacl_core``) is the first block we have drawn. ``layout/jacl_layout.py`` draws
it with gdstk straight on the sky130A layers, with every device drawn by the script itself,
and writes ``build/layout/jacl_core.gds`` (``make layout``). The varactor is drawn by a function of its own in the same script, and
the other blocks will follow in the same way. ``signoff/jacl_core.toml`` signs the
core off on its own. It runs the kit's KLayout deck and Magic's full rules, compares the
Magic extraction with ``circuit/jacl_core.spice`` in netgen, and runs the block bench on the
extracted netlist at the four corners of the specification.

.. image:: jacl_core.png

Floorplan
---------

The cross-coupled pairs sit on the left and the tail mirror on the right.

- The NMOS pair is one row of 56 fingers (5 um, l = 0.15) in a p+ guard ring on VSS. Its
  source and drain strips are 0.39 um wide, so that the gate heads of the two nets keep
  0.21 um of poly spacing. The PMOS pair above it is one row of 64 fingers (5 um, l = 0.35)
  in its own n-well, tied to TAIL by an n+ guard ring.
- Each row is interdigitated ABBA in units of two fingers that share a drain, so both
  devices have their centroid at the middle of the row. One dummy finger at each end has its
  gate and both diffusions on the row's source net.
- The gate contacts of both rows face a channel between them, which holds four gate rails
  in metal 2, and two more rails above the PMOS row take the far ends of its gates. Twelve
  metal-3 straps in the order TP TN TN TP tie the drain rails and the gate rails of each
  side together, and two metal-4 bars across the channel join the straps and carry TP and
  TN to the left edge.
- The tail device is four rows of 104 fingers (5 um, l = 0.25) in a VDD n-well with an n+
  ring. Tap strips between the rows keep every p+ diffusion within 15 um of a tap (LU.3).
  The diode device takes eight fingers in the middle of each of the two centre rows, and
  every row ends in a dummy finger tied to VDD.
- The row rails run out to a TAIL bus on the left of the array, which also takes the PMOS
  pair's source rail, and to the GTAIL and VDD buses on the right.
- The tail gate filter is in jacl_bias, so the core brings out both ends of it: the strap
  that joins the diode device's drain and gate rails (ITAIL) and the gate bus (GTAIL).

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - layer
     - place
   * - TP, TN
     - metal 4
     - left edge, on the bars across the channel
   * - VSS
     - metal 2
     - left edge, the NMOS source rail
   * - VDD
     - metal 3
     - right edge, top of the supply bus
   * - ITAIL
     - metal 3
     - bottom of the tail array, on the diode device's strap
   * - GTAIL
     - metal 3
     - bottom of the tail array, on the gate bus

Results
-------

The tables below were read from ``signoff run signoff/jacl_core.toml`` (SIGNOFF PASS) on the
first drawing, whose tail had 400 fingers at L = 0.5 um. The tail is now 408 fingers at
L = 0.25 um and the pair rows are unchanged. The last ``.ci/run`` gives an area of
4476 um2, 1235 fF of wiring capacitance and 13.78 mS as the worst negative conductance over
the corners, again with SIGNOFF PASS. The block bench
(``benches/core_block.sp``) puts the 1.97 nH coil of Q = 8 and 2.6 pF from each side to
ground across TP and TN, and feeds ITAIL with 100 uA through an NMOS mirror. It prints the
core's small-signal negative conductance at the resonance. The row asks for at least
11.4 mS, twice the 5.7 mS that the whole tank loses at its small-signal 175 ohm at ss_hot in
the core bench.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - DRC, KLayout deck and Magic full rules
     - no violation
   * - LVS, Magic and netgen
     - 7 devices and 5 ports match
   * - size
     - 141.5 by 38.9 um (5507 um2)
   * - extracted wiring capacitance (``jacl_core.wiring_fF``)
     - 1372 fF
   * - TP to TN
     - 92 fF
   * - TP and TN to TAIL
     - 85 and 86 fF
   * - TP and TN to VSS
     - 39 and 41 fF

.. list-table::
   :header-rows: 1

   * - corner
     - negative conductance, schematic
     - negative conductance, extracted
     - resonance, schematic
     - resonance, extracted
   * - tt
     - 11.61 mS
     - 11.65 mS
     - 2.427 GHz
     - 2.311 GHz
   * - ss_cold
     - 12.73 mS
     - 12.77 mS
     - 2.485 GHz
     - 2.361 GHz
   * - ss_hot
     - 9.67 mS
     - 9.70 mS
     - 2.413 GHz
     - 2.300 GHz
   * - ff_cold
     - 13.62 mS
     - 13.66 mS
     - 2.434 GHz
     - 2.317 GHz

Tank capacitance
----------------

The figures in this section and the next are from the first drawn core, with a 320 um PMOS
pair and the NMOS pair at l = 0.3 um. They have not been worked out again for the present
rows. The extraction added about 150 fF across the tank, which is why the resonance drops by
about 5 % in the block bench. Of the 92 fF between TP and TN, about 70 fF is inside the
two rows, where the gate fingers, gate rails and drain rails of one side run next to those
of the other. The straps give about 16 fF and the metal-4 bars 7 fF. The estimate in
``circuit/jacl_wires.spice`` (120 fF from each side to VSS, 60 fF across the tank) is
was therefore about 90 fF short for the core alone. The whole-circuit configuration now
simulates the extracted core, and ``circuit/jacl_wires.spice`` holds only the load of the
blocks that are not drawn.

Gate resistance
---------------

A poly contact is 152 ohm and poly is 48 ohm per square, and the capacitance-only
extraction shows neither. With one contact at one end of each 10 um finger, a PMOS device
would have about 19 ohm in series with its 0.50 pF gate, which loads the tank with about
1 mS at 2.4 GHz, a quarter of the 4.2 mS that the tank itself loses. Every gate head
therefore has two contacts, and the PMOS gates are contacted at both ends, which gives
about 5 ohm and 0.3 mS. The NMOS gates (0.21 pF) are contacted at one end, about 12 ohm
and 0.1 mS.

Open points
-----------

- The schematic's pd and ps are smaller than the drawn perimeters (the extraction gives
  5.29 um for each 5 um finger). LVS does not compare them, and the schematic was left as
  it is.
- Antenna rules and current density are not checked by the sign-off run. The TAIL and VDD
  buses are 2.4 and 2 um of metal 3 for 2.5 mA.

Varactor
--------

``jacl_varactor`` is written to ``build/layout/jacl_varactor.gds`` by the same ``make layout``
run. The script takes the unit counts, the coupling caps and the gate resistor from
``tools/make_varactor.py``, so a change to its table moves the drawing together with the
netlist. ``signoff/jacl_varactor.toml`` signs the block off like the core.

.. image:: jacl_varactor.png

Floorplan
~~~~~~~~~

The TN half is the TP half mirrored about the horizontal tank axis. That is the only
matching drawn, because the tank is differential while the three pairs merely add up, so
their units are neither interleaved nor flanked by dummies.

- The pairs sit from left to right in the order of the table. Each side of a pair has its
  cap_mim_m3_1 next to the axis, its gate resistor above the cap and its units above the
  resistor, in columns about as wide as the cap.
- The bottom plates of one side are a single metal-3 plate. A 5 um strip along the axis
  joins the caps and runs to the left edge, where TP and TN are pinned 2 um apart, so the
  tank wiring is the plates themselves.
- Each top plate is contacted over its whole area to a metal-4 plate, as in the kit's
  PCell. Metal-4 gate straps run from it over every column of units.
- Each unit is one row of 8 fingers (2.5 um, l = 0.5) in its own n-well with its own n+
  ring. A metal-2 rail over the row ties every diffusion and the ring to the tap, and every
  gate is contacted at both ends from a gate rail above and below the row. A metal-3 strap
  for each column takes the tap rails up to a tap bar over the pair.
- The gate resistor is res_high_po at w = 0.35 (l = 0.8 um for pair 1, 3.32 um for pairs 2
  and 3), drawn like the PCell, with one 2 um contact slot in each head and RPM widened to 1.27 um. Its gate head is stacked up to the top
  plate. The stack's metal 3 keeps at least 1.34 um from the capm, which Magic asks of any
  metal 3 that is not the bottom plate.
- A channel to the left of each pair carries its tap and VCTRL in metal 2 under both tank
  plates to the other half. The tap bar lands on the tap wire, and a metal-3 bar above all
  pairs joins the three control wires, which also take the resistors' control heads.
- A p+ ring on VSS round the block ties the substrate, which is also the resistors' body.

Pins
~~~~

.. list-table::
   :header-rows: 1

   * - pin
     - layer
     - place
   * - TP, TN
     - metal 3
     - left edge, on the tank plates either side of the axis
   * - VCTRL
     - metal 3
     - top, left end of the control bar
   * - VB1, VB2, VB3
     - metal 2
     - top, on the channel wires left of pairs 1, 2 and 3
   * - VSS
     - metal 1
     - left side of the substrate ring

Results
~~~~~~~

The tables below were read from ``signoff run signoff/jacl_varactor.toml`` (SIGNOFF PASS) on
the first drawing, with 12, 4 and 5 units a side. The pairs now have 14, 5 and 6. The
``.ci/run`` of 279a267 gives an area of 23588 um2, 1745 fF of wiring capacitance and a worst ratio of
1.514 over the corners, again with SIGNOFF PASS. The block bench
(``benches/varactor_block.sp``) holds the taps at 0.23, 0.87 and 1.14 V, drives a
differential test current into TP and TN, and prints the differential capacitance between
them at 2.442 GHz for 0.4 and 1.4 V control. The row asks for a ratio of at least 1.45. The
trimmed band needs 41.5 MHz plus half a band step on each side of 0.9 V, about 128 MHz from
0.4 to 1.4 V. Scaled from the whole-circuit trim at tt (159 MHz for 338 fF of swing in this
bench) that is about 270 fF, a ratio of 1.45 over the extracted array's 613 fF at 0.4 V at
ss_cold.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - DRC, KLayout deck and Magic full rules
     - no violation
   * - LVS, Magic and netgen
     - 54 devices and 7 ports match
   * - size
     - 121.1 by 158.9 um (19241 um2)
   * - extracted wiring capacitance (``jacl_varactor.wiring_fF``)
     - 1479 fF
   * - TP to TN
     - 3.6 fF
   * - TP and TN to VSS
     - 52 fF each
   * - each gate to its tap, pairs 1, 2 and 3
     - 87, 29 and 36 fF
   * - each gate to VSS, pairs 1, 2 and 3
     - 10.9, 5.1 and 6.9 fF
   * - each gate to its tank node, pairs 1, 2 and 3
     - 156, 53 and 66 fF (see below)

.. list-table::
   :header-rows: 1

   * - corner
     - ratio, schematic
     - ratio, extracted
     - 0.4 V, schematic
     - 0.4 V, extracted
     - 1.4 V, schematic
     - 1.4 V, extracted
   * - tt
     - 1.86
     - 1.63
     - 342 fF
     - 449 fF
     - 635 fF
     - 732 fF
   * - ss_cold
     - 1.65
     - 1.50
     - 413 fF
     - 521 fF
     - 683 fF
     - 782 fF
   * - ss_hot
     - 1.80
     - 1.59
     - 333 fF
     - 441 fF
     - 599 fF
     - 700 fF
   * - ff_cold
     - 1.69
     - 1.53
     - 382 fF
     - 486 fF
     - 647 fF
     - 742 fF

Added capacitance
~~~~~~~~~~~~~~~~~

The extraction adds 107 fF across the tank at 0.4 V and 98 fF at 1.4 V (tt), which takes
the ratio from 1.86 to 1.63. We removed one group of extracted capacitors at a time to find
where most of the 107 fF comes from:

- 60 fF from each gate to its own tap, 7.2 fF for every unit. About half is gate poly over
  the n-well outside the channel (the extensions and the heads at both ends), the rest the
  gate rails and the contact columns next to the fingers. A unit's smallest capacitance is
  about 22 fF, so this fixed part costs the most ratio.
- 26 fF from TP and TN to the substrate, mostly the bottom plates.
- 9 fF from the gates to VSS, at most 0.5 % of a pair's Cc. Together with the capacitance
  to the tap, which is an AC ground too, it divides the gate swing by about 2 % more than
  on the schematic.
- 3.6 fF directly between TP and TN.

Magic counts the metal-4 plate over each capm as metal 4 over metal 3 (84 aF/um2), because
the capm does not lie between them in its plane order. That gives the 156, 53 and 66 fF from
each gate to its tank node, 4.4 % of Cc, which the capm shields in silicon. They move the
ratio by less than 0.01, so the netlist is simulated as extracted.

The bench also prints the Q of the block, which is 24 at 0.4 V and tt against 16 on the
schematic. The extraction gives every finger an instance of its own, so the model's fixed
body network appears eight times as often, and the added wiring capacitance is lossless.
Gate resistance is not extracted. With two contacts at both ends of every 2.5 um finger, a
unit has about 7 ohm in series with its gate, against 741 ohm for its largest capacitance at
2.442 GHz.

Open points
~~~~~~~~~~~

- ``signoff/jacl.toml`` has no layout key for the varactor yet, so the whole-circuit
  benches still see its schematic and the estimated wire loads.
- Contacting the gates at one end only would save about 2 fF of the 7.2 fF for each unit,
  but would raise the gate resistance of a unit to about 20 ohm.
- The units of pairs 2 and 3 leave empty area at the top of the block, which can be taken
  in once the unit counts are final.
- Antenna rules are not checked by the sign-off run.

Bank
----

``jacl_bank`` is written to ``build/layout/jacl_bank.gds`` by the same ``make layout`` run.
The script reads the unit's MIM side, the switch finger count, the centring side and every
resistor length from ``circuit/jacl_bank.spice``, so a change there moves the drawing with
it. ``signoff/jacl_bank.toml`` signs the block off like the core.

.. image:: jacl_bank.png

Floorplan
~~~~~~~~~

The seven units stand in one row across the horizontal tank axis, with TP above and TN
below. Everything that belongs to SP and SN is drawn once on the TP side and mirrored onto
the TN side.

- The units are ordered by bit as 2 1 2 0 2 1 2 from the left, at a pitch of 14.1 um. A
  dummy column with only its two caps closes each end of the row, so every active cap has
  a cap on either side at the same spacing. The dummy top plates are tied to their bottom
  plates through metal 4, which LVS drops as shorted dummies.
- The unit caps have their bottom plates (metal 3) on the tank and their top plates on SP
  and SN (``XCP SP TP`` and ``XCN SN TN``). A 4 um metal-3 strip beyond the caps joins the
  bottom plates of one side and runs to the right edge, where TP and TN are pinned.
- Each switch is one row of 12 fingers (5 um, l = 0.15) centred on the axis, in its own
  p+ ring on VSS. SP and SN take the upper and lower halves of the fingers in metal 2, and
  a metal-2 to metal-4 stack on each half meets the top plate. The gates are contacted at
  both ends, and the poly and local interconnect of the heads are joined because the
  heads of 0.15 um gates are closer than the poly spacing.
- The 60 kohm gate resistor runs up from the gate rails on the left of each switch. The
  four 42 um node resistors run out from the right of each switch, two on each side, and
  the RPM of their heads is drawn across the axis because the two heads there are only
  0.24 um apart.
- The far heads land on metal-2 buses along the row, VSS and BN0 to BN2 on both sides, and
  BD0 to BD2 beyond the gate resistors on the TP side only.
- The drivers are stacked on the left of the row. Each has its two NMOS side by side over
  a p+ tap strip and its two PMOS above them in an n-well with an n+ tap strip, with the B
  and BN gate rails in the channel between the two.
  Metal-3 risers take BN to the buses on both sides and BD to the TP side. The VON divider
  stands between the risers and the row, with the 190 um resistor in four 47.5 um segments
  in series.
- The centring cap sits in the TP strip beyond the right dummy, so its bottom plate is on
  TP (``XCF TN TP``), and its top plate runs across the axis to the TN strip in metal 4.
- A p+ ring on VSS round the block ties the substrate. A metal-1 strip along the axis
  joins the switch rings to it.

Pins
~~~~

.. list-table::
   :header-rows: 1

   * - pin
     - layer
     - place
   * - TP, TN
     - metal 3
     - right edge, on the tank strips
   * - B0, B1, B2
     - metal 2
     - left edge, on the B gate rails of the three drivers
   * - VDD
     - metal 3
     - left, top of the VDD riser
   * - VSS
     - metal 1
     - left side of the substrate ring

The SP, SN and GATE nets of every unit carry labels (``xu2a/sp`` and so on) without pins.
Magic cannot tell the six units of bits 1 and 2 apart, and the block bench probes these
nets by name.

Results
~~~~~~~

From ``signoff run signoff/jacl_bank.toml`` (SIGNOFF PASS). The last ``.ci/run`` gives the
same area and wiring capacitance and a worst q_on of 28.2 at ss_hot. The block bench
(``benches/bank.sp``) drives TP and TN with 1.0 V differential at 2.442 GHz through
10 ohm a side and steps the code. The row asks for an on-state Q of at least 20 at code 7,
the usual budget for a switched tank capacitor, which keeps the bank's loss at full code
below about a third of that of the Q = 8 coil.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - DRC, KLayout deck and Magic full rules
     - no violation
   * - LVS, Magic and netgen
     - 71 devices and 7 ports match
   * - size
     - 157.2 by 128.5 um (20198 um2)
   * - extracted wiring capacitance (``jacl_bank.wiring_fF``)
     - 673 fF

.. list-table::
   :header-rows: 1

   * - corner
     - Q at code 7, schematic
     - Q at code 7, extracted
     - code 0, schematic
     - code 0, extracted
     - code 7, schematic
     - code 7, extracted
     - step, schematic
     - step, extracted
   * - tt
     - 53.8
     - 52.1
     - 110 fF
     - 199 fF
     - 647 fF
     - 699 fF
     - 76.8 fF
     - 71.6 fF
   * - ss_cold
     - 45.3
     - 43.0
     - 121 fF
     - 211 fF
     - 737 fF
     - 789 fF
     - 88.0 fF
     - 82.6 fF
   * - ss_hot
     - 29.6
     - 28.2
     - 123 fF
     - 213 fF
     - 737 fF
     - 788 fF
     - 87.8 fF
     - 82.3 fF
   * - ff_cold
     - 96.3
     - 96.4
     - 98 fF
     - 186 fF
     - 564 fF
     - 616 fF
     - 66.7 fF
     - 61.6 fF

The largest gate oxide voltage is the same on both netlists (1.78 V at tt, 1.95 V at
ff_cold).

Added capacitance
~~~~~~~~~~~~~~~~~

The extraction adds 89 fF across the tank at code 0 and 52 fF at code 7 (tt). The step
falls by 7 % and the range from code 0 to code 7 by the same amount (500 fF against
537 fF). The extracted capacitors that matter are these:

- 13.0 fF between SP and SN of every unit, which is almost all in the switch row, where
  the SP and SN contact columns alternate 0.18 um apart over the 5 um fingers. Moving the
  top-plate stacks away from the axis removed only 0.2 fF of it. With the switch off it
  sits in series between the two unit caps, so it gives most of the 89 fF at code 0.
- 8.6 fF between each tank node and the top plate of each of its unit caps. As in the
  varactor, Magic counts the metal-4 plate over the capm as metal 4 over metal 3, which
  the capm shields in silicon. It makes every unit cap look 4.7 % larger.
- 35 fF from TP and 38 fF from TN to VSS, mostly the bottom plates and the strips. TN
  also carries the top plate of the centring cap and its metal-4 run across the axis.
- 2.0 fF directly between TP and TN, besides the centring cap (8 fF in that extraction,
  about 346 fF now).

Open points
~~~~~~~~~~~

- ``signoff/jacl.toml`` has no layout key for the bank yet, so the whole-circuit benches
  still see its schematic.
- The gate resistor is on the TP side only. The extraction gives each gate 0.65 fF to TP
  and 0.49 fF to TN, against 1.9 fF to each of SP and SN.
- The switch has seven SN diffusion strips against six SP strips, both outer strips
  being SN.
- The row leaves about 28 um between the strips and the buses on each side empty, because
  the node and gate resistors are straight. Folding them would make the block shorter.
- Antenna rules are not checked by the sign-off run.
