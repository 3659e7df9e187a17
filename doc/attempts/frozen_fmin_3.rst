Frozen trim, attempt 3: a narrower PMOS pair
============================================

A block split of the whole circuit at ss showed the core's PMOS pair as most of a frozen
code's drift: its gate charge over the swing moved the tank by 224 fF from -40 to 125 C.
The pair is now 160 um, the NMOS pair runs at L = 0.15 um, and the centring MIM is 13 um a
side. The drift fell from -153 to -73 MHz over the temperature range at ss.

Figures from ``.ci/run`` in a clean clone (frozen bench, extracted core, varactor and bank):

.. list-table::
   :header-rows: 1

   * - corner
     - code
     - trim error at 27 C (MHz)
     - lowest frequency, 1.4 V (GHz)
     - highest frequency, 0.4 V (GHz)
   * - ss_cold
     - 3
     - +7.4
     - 2.4025 (missed)
     - 2.5865
   * - ss_hot
     - 3
     - +7.4
     - 2.3368
     - 2.4875
   * - ff_cold
     - 4
     - +3.2
     - 2.4061 (missed)
     - 2.5555

The change was taken. At ss the frozen band spans 85 MHz between the cold end at 1.4 V and
the hot end at 0.4 V, against the 83.5 MHz that the band needs, so the row can hold only for
a trim error within about 1.5 MHz of the right one, while the room trim can leave a code up
to half a band step (about 20 MHz) off 2.442 GHz. The loop gain at ss_cold fell to 2.57.
