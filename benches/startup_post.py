#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from jacl import measure, provenance


def main():
    corner = provenance.check_run()
    vdd = float(corner["vdd"])
    folder = Path(os.environ["SIGNOFF_DIR"])
    time, wave = measure.read_columns(folder / "startup.txt", ["tank", "enable"])
    enable = measure.rising_crossings(time, wave["enable"], vdd / 2)
    if len(enable) != 1:
        raise measure.MeasureError(f"EN crossed half supply {len(enable)} times")
    t90, final = measure.envelope_t90(time, wave["tank"], enable[0])
    print(measure.format_figure("t90_ns", t90 * 1e9))
    print(measure.format_figure("final_peak_mv", final * 1e3))


if __name__ == "__main__":
    main()
