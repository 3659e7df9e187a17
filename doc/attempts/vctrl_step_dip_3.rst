Kvco dip after a control step, attempt 3: equal gate time constants
===================================================================

Pair 1 carries about 5.4 pF of Cc and Cv a side against about 2 pF for pairs 2 and 3, so with
equal 4.3 kohm gate resistors it followed a control step about three times slower than the
pairs that pull against it at 0.4 V. Pair 1's Rb is now res_high_po w = 0.35 um, l = 0.8 um
(1.55 kohm at tt), which puts every pair's Rb (Cc + Cv) near 8 to 10 ns. A scratch run with
three 4.3 kohm resistors in parallel first gave 7.5 % and 9.0 % at tt.

On the drawn varactor (DRC and LVS pass, ``signoff run signoff/jacl_varactor.toml``) the VCTRL
step bench at tt (``signoff sim signoff/jacl.toml vctrl_step --corner tt``) gives 8.4 % at
0.4 V and 9.3 % at 1.4 V, against 17.3 % and 12.0 % before, with Kvco of -110 and
-133 MHz/V over the steps. The lower Rb also lowers the gates' thermal noise: the model
bench at ss_hot gives -114.2 dBc/Hz at 1 MHz against -113.7 before, with the Rb term at
-122.5 against -119.3 dBc/Hz and Leeson's part unchanged at -119.5. The change was taken.

With equal time constants the control input is one pole. The bench's 1 kohm source, the hold
switch's 0.16 kohm and the gates' Rb in parallel (0.45 kohm) drive about 19.4 pF, which gives
about 31 ns and leaves about 4 % of the step 100 ns later, before the wells' 3 to 4 %. To keep
the sum under 5 %, the pole must be under about 24 ns, so the source, the switch and Rb
together must stay under about 1.2 kohm. The source and the switch alone take 1.16 kohm,
and Rb cannot fall much further without loading the tank. The row stays open with the figures
of the sign-off run.
