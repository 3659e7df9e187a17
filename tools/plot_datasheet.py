#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "model")]
import jacl_model
from jacl import measure

CORNERS = {"tt": 27, "ss_cold": -40, "ss_hot": 125, "ff_cold": -40}
BAND = (2.400, 2.4835)
CONTROLS = np.round(np.arange(0.4, 1.401, 0.05), 3)


def figures(path):
    """Figures of a bench's log, 'name = value' one a line or 'name=value, ...' on one."""
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"{path} is missing")
    values = {name: float(value) for name, value in
              re.findall(r"(\w+) ?= ?(-?[0-9.]+(?:e[-+]?\d+)?)", path.read_text())}
    if not values:
        raise SystemExit(f"{path}: no figures")
    return values


def sweep(values):
    levels = sorted(int(name[1:-6]) for name in values if re.fullmatch(r"f\d+mv_ghz", name))
    return np.array(levels) / 1000, np.array([values[f"f{level}mv_ghz"] for level in levels])


def tuning_codes(run, axis):
    """Every band code over the working range at tt from the model, with the transistor points."""
    oscillator = jacl_model.load(run / "model" / "tt", CORNERS["tt"])
    for code in jacl_model.CODES:
        axis.plot(CONTROLS, [oscillator.frequency(code, level) / 1e9 for level in CONTROLS],
                  color=f"C{code}", label=f"code {code}")
    trim = figures(run / "trim" / "tt" / "command.log")
    levels, freq = sweep(trim)
    inside = (levels >= 0.4) & (levels <= 1.4)
    axis.plot(levels[inside], freq[inside], "ko", markersize=4,
              label=f"transistors, code {int(trim['code'])}")
    axis.axhspan(*BAND, color="0.9")
    axis.set_xlabel("VCTRL (V)")
    axis.set_ylabel("frequency (GHz)")
    axis.set_title("tt: model (lines), extracted transistors (dots)", fontsize=9)
    axis.legend(fontsize=6, ncol=2)


def kvco(run, axis):
    for corner in CORNERS:
        values = figures(run / "trim" / corner / "command.log")
        levels, freq = sweep(values)
        inside = (levels >= 0.4) & (levels <= 1.4)
        levels, freq = levels[inside], freq[inside]
        slope = np.diff(freq) / np.diff(levels) * 1e3
        axis.plot((levels[1:] + levels[:-1]) / 2, slope, marker="o",
                  label=f"{corner}, code {int(values['code'])}")
    axis.set_xlabel("VCTRL (V)")
    axis.set_ylabel("Kvco (MHz/V)")
    axis.set_title("trimmed band, extracted transistors", fontsize=9)
    axis.legend(fontsize=7)


def startup(run, axis):
    folder = run / "startup" / "ss_cold"
    time, wave = measure.read_columns(folder / "enable" / "startup.txt", ["tank", "enable"])
    values = figures(folder / "command.log")
    axis.plot(time * 1e9, wave["tank"], linewidth=0.3)
    axis.plot(time * 1e9, wave["enable"], color="C1", label="EN")
    axis.axvline(values["t90_ns"] + measure.rising_crossings(time, wave["enable"], 0.81)[0] * 1e9,
                 color="k", linestyle="--", label=f"90 % at {values['t90_ns']:.1f} ns")
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("tank, differential (V)")
    axis.set_title("start-up at ss_cold, extracted transistors", fontsize=9)
    axis.legend(fontsize=7)


def phase_noise(run, axis):
    for path in sorted((run / "model" / "ss_hot").glob("phase_noise_*mv.txt")):
        data, _ = jacl_model.read_table(path, 4)
        level = int(re.search(r"(\d+)mv", path.name).group(1)) / 1000
        axis.semilogx(data[:, 0], data[:, 3], label=f"{level} V")
        if level == 0.9:
            axis.semilogx(data[:, 0], data[:, 1], "k--", linewidth=0.8, label="Leeson part, 0.9 V")
    axis.axhline(-106, color="r", linewidth=0.8, label="limit at 1 MHz")
    axis.set_xlabel("offset (Hz)")
    axis.set_ylabel("phase noise (dBc/Hz)")
    axis.set_title("ss_hot, model estimate", fontsize=9)
    axis.legend(fontsize=7)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", type=Path, help="a sign-off run's spec folder")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    args = parser.parse_args()

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    for name, draw in (("tuning_codes", tuning_codes), ("kvco", kvco), ("startup", startup),
                       ("phase_noise", phase_noise)):
        figure, axis = plt.subplots(figsize=(5.2, 3.4), dpi=90)
        draw(args.run, axis)
        axis.grid(True, alpha=0.3)
        figure.tight_layout()
        figure.savefig(args.out / f"{name}.png")
        plt.close(figure)
    return 0


if __name__ == "__main__":
    sys.exit(main())
