#!/usr/bin/env python3
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from jacl import measure, provenance

TARGET = 2.442e9
TRIM_CONTROL = 0.9
CODES = list(range(8))
CONTROLS = [0.4, 0.6, 0.8, 1.0, 1.2, 1.4]
PEAK_CONTROLS = [1.6]            # then VDD, for the tuning peak
START_WAIT = 190e-9              # five gate time constants (38 ns at ss_cold) after start
STEP_WAIT = 115e-9               # three after each step
MEASURE = 20e-9                  # two halves of at least 20 cycles at 2.2 GHz
EDGE = 100e-12
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n"


def windows(steps):
    """Step times and measurement windows for a list of levels held in turn."""
    starts, spans = [], []
    time = 0.0
    for index in range(steps):
        wait = START_WAIT if index == 0 else STEP_WAIT
        starts.append(time)
        spans.append((time + wait, time + wait + MEASURE))
        time += wait + MEASURE
    return starts, spans, time


def pwl(starts, levels):
    points = [f"0 {levels[0]}"]
    for start, previous, level in zip(starts[1:], levels[:-1], levels[1:]):
        points.append(f"{start:.6g} {previous}")
        points.append(f"{start + EDGE:.6g} {level}")
    return "PWL(" + " ".join(points) + ")"


def deck(title, codes, controls, vdd):
    steps = max(len(codes), len(controls))
    codes = codes + [codes[-1]] * (steps - len(codes))
    controls = controls + [controls[-1]] * (steps - len(controls))
    starts, spans, stop = windows(steps)
    bits = {bit: [vdd if code >> bit & 1 else 0 for code in codes] for bit in range(3)}
    text = f"""{title}
.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}
.include {ROOT}/circuit/jacl_vco.spice
.include {ROOT}/benches/fixture.spice
.include {ROOT}/benches/kick.spice
Ven en_drive 0 {vdd}
Vtest test_drive 0 0
Vb2 b2_drive 0 {pwl(starts, bits[2])}
Vb1 b1_drive 0 {pwl(starts, bits[1])}
Vb0 b0_drive 0 {pwl(starts, bits[0])}
Vctrl vctrl_drive 0 {pwl(starts, controls)}
.save v(lp) v(ln)
.tran 5p {stop:.6g}
.control
run
let tank = v(lp) - v(ln)
wrdata tank.txt tank
.endc
.end
"""
    return text, spans


def simulate(name, text):
    folder = Path(os.environ["SIGNOFF_DIR"]) / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "run.sp").write_text(text)
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                              stderr=subprocess.STDOUT, timeout=3600)
    if done.returncode != 0:
        raise measure.MeasureError(f"ngspice failed in {folder}, see run.log")
    time, wave = measure.read_columns(folder / "tank.txt", ["tank"])
    return time, wave["tank"]


def frequencies(name, text, spans):
    time, tank = simulate(name, text)
    return [measure.settled_frequency(time, tank, start, stop) for start, stop in spans]


def main():
    corner = provenance.check_run()
    vdd = float(corner["vdd"])

    # BAND CODE AT 0.9 V
    halves = [CODES[:4], CODES[4:]]
    jobs = [deck(f"JACL band codes {part[0]} to {part[-1]} at {TRIM_CONTROL} V", part,
                 [TRIM_CONTROL], vdd) for part in halves]
    with ThreadPoolExecutor(max_workers=2) as pool:
        parts = list(pool.map(lambda job: frequencies(*job), [(f"codes{index}",) + job
                                                               for index, job in enumerate(jobs)]))
    code_freq = parts[0] + parts[1]
    code = measure.nearest_code(CODES, code_freq, TARGET)

    # TUNING SWEEP IN THE TRIMMED BAND
    levels = CONTROLS + PEAK_CONTROLS + [vdd]
    text, spans = deck(f"JACL tuning sweep at band code {code}", [code], levels, vdd)
    sweep = frequencies("tuning", text, spans)
    tuning = sweep[:len(CONTROLS)]
    ratio, slope = measure.kvco_ratio(CONTROLS, tuning)
    steps = [abs(b - a) for a, b in zip(code_freq[:-1], code_freq[1:])]

    figures = {
        "code": code,
        "fmin_ghz": min(tuning) / 1e9,
        "fmax_ghz": max(tuning) / 1e9,
        "kvco_ratio": ratio,
        "kvco_min_mhz_v": min(slope) / 1e6,
        "kvco_max_mhz_v": max(slope) / 1e6,
        "trim_error_mhz": (code_freq[code] - TARGET) / 1e6,
        "band_step_max_mhz": max(steps) / 1e6,
        "peak_vctrl_v": levels[max(range(len(levels)), key=lambda index: sweep[index])],
    }
    figures.update({f"code{index}_ghz": freq / 1e9 for index, freq in enumerate(code_freq)})
    names = [f"f{round(level * 1000)}mv_ghz" for level in levels[:-1]] + ["fvdd_ghz"]
    figures.update({name: freq / 1e9 for name, freq in zip(names, sweep)})
    for name, value in figures.items():
        print(measure.format_figure(name, value))


if __name__ == "__main__":
    main()
