Frozen trim, attempt 2: a higher Kvco
=====================================

On the design of attempt 1, the array was raised to 36, 11 and 16 units a side (Cc still
3.4 Cv,max), Rb cut to about 2.4 kohm, and the coil cut to 1.22 nH to bring code 4 back to
2.448 GHz at tt. The NMOS pair grew to 260 um and the tail mirror to 79:1 to hold the loop
gain. |Kvco| rose 1.45 to 1.7 times, to 195 to 288 MHz/V, and a frozen code's drift fell to
-0.6 to -0.7 MHz/K at ss.

Every window of the normal, trim and frozen benches failed the 0.02 % settling check (0.026
to 0.074 %), because the array loads VCTRL and the ladder pins 2.5 times more. The figures
below were read from the waveforms of those failed runs (``signoff sim signoff/jacl.toml
frozen`` and ``trim`` at the corner) and are not sign-off figures.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - frozen, ss_cold, lowest frequency (GHz)
     - 2.342
   * - frozen, ss_hot, highest frequency (GHz)
     - 2.480 (missed)
   * - trim, ss_hot, Kvco max over min
     - 1.28
   * - core loop gain, ss_hot
     - 2.53 (limit 2.5)
   * - power at tt (mW)
     - 15.6 (limit 16)

The ss_hot miss came from a room trim on a near tie between codes 4 and 5. The loop gain and
the power were both at their limits, and the benches did not settle, so the trial was not
taken. A larger Kvco needs more core current than 16 mW allows at Q = 8, and faster ladder
pins. Frozen ff_cold was not run.
