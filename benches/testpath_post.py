#!/usr/bin/env python3
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from jacl import measure, provenance

PRESCALE = 16
GATE_CYCLES = 1024
FRAME_BITS = 16
RAIL_MARGIN = 0.2        # a sampled bit lies within a fifth of the supply from its rail
COSIM_MODEL = re.compile(r'(?im)^\.model\s+\S+\s+d_cosim\b.*\bsim_args\s*=\s*\[\s*"([^"]+)"')
CELL_SCOPE = re.compile(r'\.scope module, "[^"]+" "sky130_fd_sc_hd__\w+"')


def falling_crossings(time, value, level):
    return measure.rising_crossings(time, -value, -level)


def read_frame(time, serial, frame, clock, vdd):
    """The count on SDO, MSB first, sampled at the reference's falling edges while DONE is high,
    and the time at which DONE rose."""
    starts = measure.rising_crossings(time, frame, vdd / 2)
    ends = falling_crossings(time, frame, vdd / 2)
    if len(starts) != 1 or len(ends) != 1 or ends[0] <= starts[0]:
        raise measure.MeasureError(f"DONE rose {len(starts)} and fell {len(ends)} times, one frame expected")
    samples = falling_crossings(time, clock, vdd / 2)
    samples = samples[(samples > starts[0]) & (samples < ends[0])]
    if len(samples) != FRAME_BITS:
        raise measure.MeasureError(f"DONE was high for {len(samples)} reference cycles, not {FRAME_BITS}")
    levels = np.interp(samples, time, serial)
    between = (levels > RAIL_MARGIN * vdd) & (levels < (1 - RAIL_MARGIN) * vdd)
    if np.any(between):
        raise measure.MeasureError(f"SDO between the rails at {samples[between][0] * 1e9:.3f} ns")
    count = 0
    for bit in levels > vdd / 2:
        count = 2 * count + int(bit)
    return count, float(starts[0])


def expected_count(time, tank, clock, vdd, end):
    """Count that a 1024-period gate must hold, with the tank frequency and the reference period
    taken over the 1024 periods before end. Returns the count, the frequency and the period."""
    edges = measure.rising_crossings(time, clock, vdd / 2)
    edges = edges[edges <= end]
    if len(edges) < GATE_CYCLES + 1:
        raise measure.MeasureError(f"{len(edges)} reference edges before {end * 1e9:.1f} ns, "
                                   f"a gate needs {GATE_CYCLES + 1}")
    gate = edges[-GATE_CYCLES - 1:]
    period = (gate[-1] - gate[0]) / GATE_CYCLES
    # The counter sees the simulated tank, so its frequency is taken without the trapezoidal correction.
    tank_hz = measure.settled_frequency(time, tank, gate[0], gate[-1])
    return tank_hz / PRESCALE * GATE_CYCLES * period, tank_hz, period


def counter_cells(deck, folder):
    """Cells of sky130_fd_sc_hd that the d_cosim model of the deck simulates."""
    found = COSIM_MODEL.findall(deck)
    if len(found) != 1:
        raise measure.MeasureError(f"{len(found)} d_cosim models in the deck, one expected")
    path = Path(folder) / found[0]
    if not path.is_file():
        raise measure.MeasureError(f"the counter's simulation {path} is missing")
    cells = len(CELL_SCOPE.findall(path.read_text(errors="replace")))
    if cells == 0:
        raise measure.MeasureError(f"{path} holds no sky130_fd_sc_hd cells, so the counter ran as RTL")
    return cells


def measure_run(folder, vdd):
    folder = Path(folder)
    counter_cells((folder / "run.sp").read_text(), folder)
    time, wave = measure.read_columns(folder / "testpath.txt", ["tank", "clock", "serial", "frame"])
    count, done = read_frame(time, wave["serial"], wave["frame"], wave["clock"], vdd)
    expected, tank_hz, period = expected_count(time, wave["tank"], wave["clock"], vdd, done)
    return {"count": count, "expected_count": expected, "count_error": abs(count - expected),
            "gate_tank_ghz": tank_hz / 1e9, "ref_period_ns": period * 1e9}


def main():
    corner = provenance.check_run()
    figures = measure_run(os.environ["SIGNOFF_DIR"], float(corner["vdd"]))
    for name, value in figures.items():
        print(measure.format_figure(name, value))


if __name__ == "__main__":
    main()
