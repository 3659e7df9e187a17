#!/usr/bin/env python3
import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]
import trim
from jacl import measure, provenance

CODE = 4
# Each level steps into the working range, so that the settled run ends inside it too.
LEVELS = {0.4: 0.5, 1.4: 1.3}
WITHIN = 100e-9                  # the loop's view of Kvco, this long after the step
SPAN = 20e-9                     # window that ends WITHIN after the step, about 48 cycles


def pwl(before, after, at):
    return f"PWL(0 {before} {at:.6g} {before} {at + trim.EDGE:.6g} {after})"


def corrected(measured):
    return measure.trapezoidal_frequency(measured, trim.STEP)


def main():
    argparse.ArgumentParser().parse_args()
    corner = provenance.check_run()
    vdd = float(corner["vdd"])

    # STEPPED AND SETTLED RUNS
    # Both start from the enabled operating point, where the tap filters are settled at their
    # level, so the settled run needs no wait for the filters.
    jobs = []
    for before, after in LEVELS.items():
        tag = round(before * 1000)
        _, (settled_span,), _ = trim.windows(1)
        step_at = settled_span[1]
        text, spans = trim.deck(f"JACL VCTRL step from {before} to {after} V", [CODE],
                                pwl(before, after, step_at), vdd, extra=WITHIN)
        jobs.append((f"step_{tag}mv", text, spans + [(step_at + WITHIN - SPAN, step_at + WITHIN)]))
        jobs.append((f"settled_{tag}mv",) + trim.deck(f"JACL settled at {after} V", [CODE], after, vdd))
    with ThreadPoolExecutor(max_workers=trim.WORKERS) as pool:
        runs = list(pool.map(lambda job: trim.simulate(*job[:2])[1:] + (job[2],), jobs))

    figures = {}
    for index, (before, after) in enumerate(LEVELS.items()):
        (time, tank, (settled_span, step_span)), (time_after, tank_after, (after_span,)) = runs[2 * index:2 * index + 2]
        start = corrected(measure.settled_frequency(time, tank, *settled_span))
        soon = corrected(measure.frequency(time, tank, *step_span)[0])
        settled = corrected(measure.settled_frequency(time_after, tank_after, *after_span))
        if abs(settled - start) < 1e6:
            raise measure.MeasureError(f"the step from {before} to {after} V moved the settled frequency by "
                                       f"only {(settled - start) / 1e6:.3f} MHz")
        tag = round(before * 1000)
        figures[f"dip_{tag}mv_pct"] = 100 * (1 - (soon - start) / (settled - start))
        figures[f"kvco_{tag}mv_mhz_v"] = (settled - start) / (after - before) / 1e6
    figures["dip_pct"] = max(figures[f"dip_{round(level * 1000)}mv_pct"] for level in LEVELS)
    for name, value in figures.items():
        print(measure.format_figure(name, value))


if __name__ == "__main__":
    main()
