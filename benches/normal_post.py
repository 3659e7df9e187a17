#!/usr/bin/env python3
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from jacl import measure, provenance

START, STOP = 200e-9, 240e-9   # five VCTRL time constants at ss_hot (40 ns)


def main():
    corner = provenance.check_run()
    vdd = float(corner["vdd"])
    folder = Path(os.environ["SIGNOFF_DIR"])
    time, wave = measure.read_columns(folder / "normal.txt", ["tank", "output", "supply", "tail"])
    step = measure.tran_step((folder / "run.sp").read_text())
    frequency = measure.trapezoidal_frequency(
        measure.settled_frequency(time, wave["tank"], START, STOP), step)
    power = -measure.average(time, wave["supply"], START, STOP) * vdd
    oxide = measure.read_labelled(folder / "oxide.txt", "oxide", 3)
    filter_time, filters = measure.read_columns(folder / "filters.txt", ["gate", "tap1", "tap2", "tap3"])
    inside = measure.window(filter_time, START, STOP)

    figures = {
        "fosc_ghz": frequency / 1e9,
        "power_mw": power * 1e3,
        "buffer_vpp_mv": measure.peak_to_peak(time, wave["output"], START, STOP) * 1e3,
        "tank_vpp_mv": measure.peak_to_peak(time, wave["tank"], START, STOP) * 1e3,
        "tail_vds_mv": (vdd - measure.average(time, wave["tail"], START, STOP)) * 1e3,
        "oxide_max_v": max(oxide),
        "gate_filter_mv": abs(filters["gate"][inside]).max() * 1e3,
        "tap_filter_mv": max(abs(filters[tap][inside]).max() for tap in ("tap1", "tap2", "tap3")) * 1e3,
    }
    for name, value in figures.items():
        print(measure.format_figure(name, value))


if __name__ == "__main__":
    main()
