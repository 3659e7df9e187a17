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
| EN | in | CMOS | enables bias, core, ladder and buffer. The tank reaches full swing within about 50 ns. The ladder holds the varactor gates at VSS until its start timer (about 250 ns at tt, 360 ns at ss_hot), then connects them to VCTRL, so the frequency follows VCTRL from then on. The tap filters are bypassed until about 700 ns after EN at tt (510 to 980 ns at the corners) |
| VCTRL | in | 0.4 to 1.4 V working, 0 to 1.45 V allowed | varactor gates through a 160 ohm lvt transmission gate and res_high_po only, about 19.4 pF behind 0.45 kohm (each pair's Rb (Cc + Cv) near 10 ns) with no DC load, a pole that the loop filter's last capacitor must count. Frequency falls as VCTRL rises. The synthesizer must clamp VCTRL to 0 to 1.45 V, because above that the lowest-tap pair's oxide passes 1.98 V at ff devices, res and cap low, 125 C and 1.98 V, where the amplitude is largest. Each tap pin is filtered at about 27 kHz, so Kvco dips by the wells' share (3 to 4 %) for a few microseconds after a step. With a 1 kohm source, Kvco 100 ns after a step is still 8 to 10 % short (vctrl_step bench, pending). Below 0.4 V the curve folds back, but f at 0 V stays above 2.4835 GHz, so a loop that starts at 0 V climbs past the fold-back and locks |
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
