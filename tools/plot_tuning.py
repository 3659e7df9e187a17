#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

def figures(path):
    values = {}
    for line in Path(path).read_text().splitlines():
        match = re.fullmatch(r"\s*(\w+) = (\S+)\s*", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    if "code" not in values:
        raise SystemExit(f"{path}: no trim figures")
    return values


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", nargs="+", help="trim command.log files, one a corner")
    parser.add_argument("--out", default="doc/tuning.png")
    args = parser.parse_args()

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (tuning, bank) = plt.subplots(1, 2, figsize=(9, 3.6), dpi=90)
    for run in args.runs:
        corner = Path(run).parent.name
        values = figures(run)
        levels = sorted(int(name[1:-6]) for name in values if re.fullmatch(r"f\d+mv_ghz", name))
        freq = [values[f"f{level}mv_ghz"] for level in levels]
        tuning.plot([level / 1000 for level in levels], freq, marker="o", label=f"{corner}, code {int(values['code'])}")
        bank.plot(range(8), [values[f"code{code}_ghz"] for code in range(8)], marker="o", label=corner)
    for axis in (tuning, bank):
        axis.axhspan(2.400, 2.4835, color="0.9")
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=7)
    tuning.set_xlabel("VCTRL (V)")
    tuning.set_ylabel("frequency (GHz)")
    tuning.set_title("trimmed band, drawn blocks extracted")
    bank.set_xlabel("band code at 0.9 V")
    bank.set_title("band codes, drawn blocks extracted")
    figure.tight_layout()
    figure.savefig(args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
