# JACL

JACL is a 2.4 GHz LC voltage-controlled oscillator hard macro in SKY130 (sky130A) for the
synthesizer of an industrial wireless sensor node. Its distinguishing figure is a linear
tuning gain. Three pfet_01v8 varactor pairs are AC-coupled to the tank, with their gates on
VCTRL through res_high_po resistors and their tied source, drain and n-well on staggered taps
of a res_high_po offset ladder, so that their C-V knees add to a nearly constant df/dV over
0.4 to 1.4 V of control. Frequency falls as VCTRL rises (Kvco is negative). The taps come
from a reference of their own that falls 1.7 mV/K with the varactor's knee and does not
follow the supply. A 3-bit MIM bank sets the band, a source-follower buffer drives the
synthesizer's divider, and a test path (squarer, TSPC divide-by-16, counter) lets a tester
measure the frequency and trim the band code.

```
   jacl_bias       constant-gm res_high_po reference with start-up, EN; tail gate filter and its start drive
   jacl_core       PMOS tail, PMOS and NMOS lvt cross-coupled pairs, tail mirror (drawn) -> LP, LN
   jacl_coil       1.97 nH lumped coil, Q = 8, outside the drawn core                    LP -- LN
   jacl_varactor   three pairs of 20 um pfet_01v8 units, Cc and Rb each side (drawn)
   jacl_ladder     taps VB1..VB3 from a pnp anchor and a bandgap-style current, pin filters,
                   VCTRL held off the varactor gates until the taps are up               -> VCI
   jacl_bank       B2..B0, binary switched cap_mim_m3_1, fixed centring cap
   jacl_buffer     MIM coupling, divider bias, NMOS followers                            -> OUTP, OUTN
   jacl_prescaler  split-gate squarer, four TSPC divide-by-2 stages, header on TEST     -> DIV
   jacl_counter    1024-cycle gate on CLK_REF, DIV count, serial frame (rtl/, sky130_fd_sc_hd) -> SDO, DONE
```

Every analog block is one file in `circuit/`, and the counter is `rtl/jacl_counter.sv`.
`circuit/jacl_vco.spice` is the top. It runs the counter's Yosys netlist in Icarus under
ngspice's d_cosim (`circuit/jacl_counter.spice`, built by `make counter`), and
`circuit/jacl_wires.spice` holds the estimated wire load of the blocks that are not drawn
yet. `circuit/jacl_varactor.spice` is typed out by `tools/make_varactor.py`; the other
circuit files are hand-written. The drawn blocks come from `layout/jacl_layout.py`, and the
whole-circuit benches simulate their Magic extraction with each device's fingers folded back
into the schematic's instances (`tools/merge_fingers.py`, `make extract`).

## Results

The tables below are written by `tools/datasheet_table.py` (`make plots`) from the values.csv
and bench logs of one `signoff run signoff/jacl.toml`, named in `doc/datasheet.rst` with its
commit. The source column says whether a figure comes from the whole circuit with the drawn
blocks extracted (Magic, capacitance only) and the others from their schematics with
estimated wire loads, from one block's schematic, from the model (`model/jacl_model.py`,
built from block runs at each corner by the model bench), or from the counter's logic bench
and routed netlist. `doc/datasheet.rst` gives further figures, and `signoff/pending` lists
what is still missed.

<!-- results: written by tools/datasheet_table.py from a sign-off run's values.csv -->
| row | source | tt | ss_cold | ss_hot | ff_cold | limit |
|---|---|---|---|---|---|---|
| function_typical (GHz) | extracted | 2.4342 |  |  |  | at least 2.4 and at most 2.4835 |
| function_corners | extracted | 16 | 16 | 16 | 16 | at least 15.99 and at most 16.01 |
| band_low (GHz) | extracted | 2.3599 | 2.3566 | 2.3764 | 2.3741 | at most 2.4 |
| band_high (GHz) | extracted | 2.5084 | 2.5341 | 2.5351 | 2.517 | at least 2.4835 |
| kvco_ratio | extracted | 1.3129 | 1.2079 | 1.2496 | 1.3883 | at most 1.6 |
| kvco_ratio_mismatch | extracted | 1.2836 to 1.3173 over 5 samples |  |  |  | at most 1.6 |
| kvco_ratio_stretch | extracted | 1.3129 |  |  |  | at most 1.3 (stretch) |
| phase_noise (dBc/Hz) | model |  |  | -114.21 |  | at most -106 |
| phase_noise_stretch (dBc/Hz) | model |  |  | -114.21 |  | at most -112 (stretch) |
| startup (ns) | extracted |  | 21.69 |  |  | at most 100 |
| buffer_swing (mV) | extracted | 1579 | 1191.2 | 1337.4 | 1754.6 | at least 400 |
| power (mW) | extracted | 12.458 |  |  |  | at most 16 |
| bias_startup (ns) | schematic | 9.1 | 10.9 | 16.85 | 5.75 | at most 50 |
| squarer_stability (deg) | schematic | 109.66 | 103.51 | 116.83 | 111.45 | at least 60 |
| squarer_startup (ns) | extracted | 8.4485 | 8.2203 | 10.844 | 7.9557 | at most 500 |
| model_frequency (%) | model | 0.080646 | 0.10519 | 0.047081 | 0.28311 | at most 0.5 |
| count | logic bench | 0.876 |  |  |  | at most 1 |
| counter_bench | logic bench | 0 |  |  |  | at most 0 |
| counter_reset | logic bench | 0 |  |  |  | at most 0 |
| counter_routed | routed logic | 0 |  |  |  | at most 0 |
| counter_setup (ns) | routed logic | 1.6847 |  |  |  | at least 0 |
| counter_hold (ns) | routed logic | 0.0976 |  |  |  | at least 0 |
| test_path (counts) | extracted | 0.50699 |  |  |  | at most 1 |
| frozen_fmin (GHz) | extracted |  | 2.4001 | 2.3358 | 2.4049 | at most 2.4 (pending) |
| frozen_fmax (GHz) | extracted |  | 2.5853 | 2.4877 | 2.553 | at least 2.4835 |
| oxide_fast_hot (V) | extracted |  |  |  | 1.9537 (temp=125) | at most 1.98 |
| vctrl_step_dip (%) | extracted | 9.3368 | 11.562 | 11.848 | 7.4589 | at most 5 (pending) |
| oxide_at_enable (V) | extracted | 1.677 | 1.4689 | 1.8119 | 1.5909 | at most 1.98 |
| oxide_stress (V) | extracted | 1.7663 | 1.6103 | 1.6011 | 1.9332 | at most 1.98 |
| prescaler_alone | schematic | 16 | 16 | 16 | 16 | at least 15.99 and at most 16.01 |
| foldback (GHz) | extracted | 2.5224 | 2.5442 | 2.5536 | 2.5304 | at least 2.4835 |
| ladder_core_margin (deg) | schematic | 91.786 | 97.44 | 93.445 | 88.079 | at least 60 |
| ladder_vb1_margin (deg) | schematic | 76.658 | 88.051 | 73.066 | 75.609 | at least 60 |
| ladder_vb3_margin (deg) | schematic | 81.754 | 87.932 | 78.759 | 82.675 | at least 60 |
| ladder_startup (ns) | schematic | 380.28 | 541.46 | 675.57 | 300.94 | at most 1000 |
| bank_oxide (V) | extracted | 1.7807 | 1.6118 | 1.6181 | 1.9463 | at most 1.98 |
| oxide_stress_tuning (V) | extracted | 1.6722 | 1.7767 | 1.8208 | 1.7667 | at most 1.98 |
| buffer_rest (mV) | schematic | 537.02 | 344.93 | 396.76 | 711.73 | at least 300 |
| core_loop_gain | extracted | 3.0807 | 2.5262 | 2.5786 | 3.4916 | at least 2.5 |

Phase noise at 1 MHz by term (model estimate):

| dBc/Hz at 1 MHz, at 0.4, 0.9 and 1.4 V | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| Leeson | -120.2, -120.4, -120.6 | -120.4, -120.5, -120.4 | -119.5, -119.7, -119.8 | -120.5, -120.8, -121.1 |
| tap 1 | -134.1, -141.2, -154.1 | -134.7, -147.0, -156.5 | -134.1, -141.4, -154.2 | -133.7, -140.6, -153.7 |
| tap 2 | -146.3, -138.2, -140.7 | -150.3, -138.7, -144.7 | -149.2, -138.3, -141.1 | -144.3, -137.8, -140.0 |
| tap 3 | -136.5, -144.4, -136.2 | -136.8, -144.9, -137.0 | -137.6, -143.8, -136.2 | -135.5, -143.7, -135.9 |
| Rb and gates | -124.2, -128.6, -128.6 | -123.2, -128.6, -128.4 | -122.5, -126.4, -126.6 | -125.9, -130.4, -130.3 |
| taps and Rb together | -123.6, -128.0, -127.7 | -122.8, -128.2, -127.8 | -122.1, -126.0, -126.1 | -124.7, -129.3, -128.9 |
| tail | -113.5, -114.7, -116.8 | -117.1, -120.8, -128.4 | -116.9, -118.4, -120.9 | -110.8, -111.6, -113.2 |
| sum | -112.3, -113.5, -115.0 | -114.7, -117.3, -119.2 | -114.2, -115.6, -116.8 | -110.2, -111.1, -112.5 |
<!-- end of results -->

The frequency moves -49.4 MHz/V with VDD at tt (normal bench at 1.62 and 1.98 V, whole
circuit with the drawn blocks extracted, commit d19ee16), so VDD must carry less than about
45 nV/sqrt(Hz) at 1 MHz to keep its phase-noise term 10 dB under the limit.

## Use

On a fresh machine with the tools below, from the project's root:

    make sim      # typical whole-circuit bench: prints fosc_ghz, buffer_vpp_mv and power_mw
    make check    # builds the generated files, runs the tests, then signoff run on signoff/jacl.toml
    make layout   # draws the core, the varactor and the bank into build/layout/
    make extract  # extracts them and folds their fingers for the whole-circuit benches
    make crossings  # each block's shortest bench at the crossings of the ranges (outside CI)
    make fit      # the resonator fit from the C-V table (outside CI)
    make plots RUN=build/signoff/jacl/spec   # the datasheet's plots from a sign-off run

`make check` is the project's test command and the one that CI runs through `.ci/run`. One
bench at one corner is `make bench BENCH=trim CORNER=ss_cold`.

## Tools

- `signoff`, the project's sign-off command. It runs every bench at every corner of
  `signoff/jacl.limits.toml` and holds each figure to the specification. Its last line is
  the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
  failed stands in `signoff/pending`.
- ngspice 45, with the sky130A PDK under `$PDK_ROOT`.
- Icarus Verilog 13 and Yosys with read_slang, for the counter's benches and its co-simulation.
- OpenROAD-flow-scripts in `$FLOW_HOME` with the sky130hd platform, for `flow/run.sh`.
- Python 3 with NumPy, pytest and gdstk (matplotlib only for the plots in `doc`, and the
  klayout module only for the layout plots).

## Ports

| pin | direction | level | function |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | one supply for analog and logic |
| EN | in | CMOS | enables bias, core, ladder and buffer. The tank reaches 90 % of its swing within about 22 ns at ss_cold (start-up bench, extracted, sign-off run of 279a267). The ladder holds the varactor gates at VSS until its start timer (about 250 ns at tt, 340 ns at ss_hot), then connects them to VCTRL, so the frequency follows VCTRL from then on. The tap filters are bypassed until about 700 ns after EN at tt (510 to 980 ns at the corners, ladder bench, schematic, same run). Raise EN only once VDD is within its range. With EN tied high through a supply ramp of 1 us or longer the start-up fails, because the tail current then comes up through the tail gate filter's 10 us time constant. |
| VCTRL | in | 0.4 to 1.4 V working, 0 to 1.45 V allowed | varactor gates through a 160 ohm lvt transmission gate and res_high_po only, about 19.4 pF behind 0.45 kohm (each pair's Rb (Cc + Cv) near 10 ns) with no DC load, a pole that the loop filter's last capacitor must count. Frequency falls as VCTRL rises. The synthesizer must clamp VCTRL to 0 to 1.45 V, because above that the lowest-tap pair's oxide passes 1.98 V at ff devices, res and cap low, 125 C and 1.98 V, where the amplitude is largest. Each tap pin is filtered at about 27 kHz, so Kvco dips by the wells' share (3 to 4 %) for a few microseconds after a step. With a 1 kohm source, Kvco 100 ns after a step is still 7.5 to 11.8 % short (VCTRL step bench, extracted, same run, pending). Below 0.4 V the curve folds back, but f at 0 V stays above 2.4835 GHz, so a loop that starts at 0 V climbs past the fold-back and locks |
| B2 B1 B0 | in | CMOS | band code, 7 is the most capacitance (lowest frequency) |
| TEST | in | CMOS | test mode: prescaler on |
| LP, LN | analog | | tank nodes, to the lumped coil |
| OUTP, OUTN | out | about 1.3 Vpp differential | buffer outputs, 50 fF load each |
| DIV | out | CMOS | tank frequency over 16 in test mode, low otherwise, and the counter's input |
| CLK_REF | in | 16 MHz CMOS | tester reference, only in test mode |
| RST_N | in | CMOS | counter reset, asynchronous. The counter is also held in reset while EN or TEST is low |
| SDO, DONE | out | CMOS | the count, MSB first, one bit a CLK_REF cycle, with DONE high for the 16-bit frame |

## Modes

| EN | TEST | state |
|---|---|---|
| 0 | x | off: bias, tail, ladder and buffer currents off, prescaler off, DIV low |
| 1 | 0 | normal: oscillates, buffer drives OUTP and OUTN, prescaler off |
| 1 | 1 | test: prescaler on, DIV runs at f/16, the counter measures once RST_N is high and shifts out |

## Layout of the repository

| folder | contents |
|---|---|
| circuit/ | one subcircuit a block, and the top |
| rtl/ | the counter |
| model/ | the model of the oscillator |
| flow/ | the counter's OpenROAD flow script, configuration and constraints |
| layout/ | the layout script of the drawn blocks |
| benches/ | ngspice testbenches, their post-processing and the trim command |
| jacl/ | waveform measurements and the run checks that every bench uses |
| tests/ | tests of the measurement code and the layout script (cases we write go in tests/cases/) |
| tools/ | generators of the sizing tables, the varactor netlist and the layout plot |
| doc/ | design review, design notes, sizing tables and plots |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
