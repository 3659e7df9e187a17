#!/usr/bin/env python3
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from jacl import measure, provenance

RATIO = 16
RUN = 4              # exact periods in a row that count as settled
WINDOW = 200e-9      # ratio taken over the last 200 ns


def main():
    corner = provenance.check_run()
    vdd = float(corner["vdd"])
    folder = Path(os.environ["SIGNOFF_DIR"])
    time, wave = measure.read_columns(folder / "testmode.txt", ["tank", "divided", "mode"])
    test = measure.rising_crossings(time, wave["mode"], vdd / 2)
    if len(test) != 1:
        raise measure.MeasureError(f"TEST crossed half supply {len(test)} times")
    settle = measure.first_exact_division(time, wave["tank"], wave["divided"], test[0], RATIO, RUN,
                                          threshold_slow=vdd / 2)
    stop = time[-1]
    ratio = measure.divide_ratio(time, wave["tank"], wave["divided"], stop - WINDOW, stop,
                                 threshold_slow=vdd / 2)
    print(measure.format_figure("divide_ratio", ratio))
    print(measure.format_figure("settle_ns", settle * 1e9))


if __name__ == "__main__":
    main()
