Frozen trim, attempt 1: taps that follow the varactor knee
==========================================================

The ladder's taps fall 1.77 mV/K with the accumulation knee of the tied pfet_01v8, so the
varactor array's C-V stays in place over temperature. The band code is trimmed at 27 C and
1.8 V on each corner's process, kept, and the control is swept at the corner (frozen bench,
``signoff run signoff/jacl.toml`` on the design with the 320 um PMOS pair, extracted core,
varactor and bank).

.. list-table::
   :header-rows: 1

   * - corner
     - lowest frequency, 1.4 V (GHz)
     - highest frequency, 0.4 V (GHz)
   * - ss_cold
     - 2.413 (missed)
     - 2.591
   * - ss_hot
     - 2.281
     - 2.419 (missed)
   * - ff_cold
     - 2.432 (missed)
     - 2.580

A frozen code fell about 1.2 to 1.6 MHz/K while each side of 0.9 V covered about 70 to
80 MHz. Moving the taps' temperature coefficient off the knee shifts the curve along VCTRL
by about 19 MHz per 0.1 V, so the drift cannot be taken up there without moving the curve
out of the control range.
