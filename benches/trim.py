#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from jacl import measure, netlist, provenance

TARGET = 2.442e9
TRIM_CONTROL = 0.9
TRIM_TEMP, TRIM_VDD = 27, 1.8    # the tester trims once, at room temperature and nominal supply
CODES = list(range(8))
FIRST_CODES = [3, 4, 5]          # the middle of the bank, where the trim lands at every corner
CONTROLS = [0.4, 0.6, 0.8, 1.0, 1.2, 1.4]
# Every control level starts the tank from its own operating point, which settles faster
# and more evenly than a step from the level before. The levels run from the top of the
# allowed range, so the oxide figure includes a start with VCTRL at 1.45 V, to below the
# range, where the curve folds back.
SWEEP = [1.45, 1.4, 1.2, 1.0, 0.8, 0.6, 0.4, 0.0]
START_WAIT = 225e-9              # five VCTRL time constants (45 ns) after start
CODE_WAIT = 80e-9                # a code step settles within 0.001 % in 60 ns
MEASURE = 24e-9                  # two halves of 21 cycles or more at 1.95 GHz (code 7, ss_hot)
STEP = 10e-12                    # fixed trapezoidal step, its phase error taken out
WORKERS = 4
EDGE = 100e-12
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n"
GATES = [(side, pair) for pair in (1, 2, 3) for side in ("p", "n")]


def windows(steps):
    """Step times and measurement windows for a list of codes held in turn."""
    starts, spans = [], []
    time = 0.0
    for index in range(steps):
        wait = START_WAIT if index == 0 else CODE_WAIT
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


def oxide_lines():
    """Control lines that write the largest varactor gate-to-well voltage of the run."""
    lines = ["let oxide = 0"]
    for side, pair in GATES:
        lines.append(f"let oxide = max(oxide, vecmax(abs(v(xdut.xvar.g{side}{pair}) - v(xdut.vb{pair}))))")
    lines.append('echo "oxide $&oxide" > oxide.txt')
    return "\n".join(lines)


def deck(title, codes, control, vdd, header=None, oxide=False, extra=0.0):
    starts, spans, stop = windows(len(codes))
    stop += extra
    bits = {bit: [vdd if code >> bit & 1 else 0 for code in codes] for bit in range(3)}
    saves = "v(lp) v(ln)"
    if oxide:
        saves += " " + " ".join(f"v(xdut.xvar.g{side}{pair})" for side, pair in GATES)
        saves += " " + " ".join(f"v(xdut.vb{pair})" for pair in (1, 2, 3))
    text = f"""{title}
.include {header or os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}
.include {ROOT}/circuit/jacl_vco.spice
.include {ROOT}/benches/fixture.spice
.include {ROOT}/benches/kick.spice
Ven en_drive 0 {vdd}
Vtest test_drive 0 0
Vb2 b2_drive 0 {pwl(starts, bits[2])}
Vb1 b1_drive 0 {pwl(starts, bits[1])}
Vb0 b0_drive 0 {pwl(starts, bits[0])}
Vctrl vctrl_drive 0 {control}
.save {saves}
.tran {STEP:g} {stop:.6g} 0 {STEP:g}
.control
run
let tank = v(lp) - v(ln)
wrdata tank.txt tank
{oxide_lines() if oxide else ""}
.endc
.end
"""
    return text, spans


def simulate(name, text):
    folder = Path(os.environ["SIGNOFF_DIR"]) / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    # The top and the counter's model line are written into the deck, as signoff does for its own.
    text = netlist.inline(text, ROOT, [ROOT / "circuit", ROOT / "build" / "counter"])
    text = text.replace("$ROOT", str(ROOT))
    (folder / "run.sp").write_text(netlist.link_cosim(text, folder))
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                              stderr=subprocess.STDOUT, timeout=3600)
    if done.returncode != 0:
        raise measure.MeasureError(f"ngspice failed in {folder}, see run.log")
    time, wave = measure.read_columns(folder / "tank.txt", ["tank"])
    return folder, time, wave["tank"]


def frequencies(name, text, spans):
    folder, time, tank = simulate(name, text)
    return folder, [measure.trapezoidal_frequency(measure.settled_frequency(time, tank, start, stop), STEP)
                    for start, stop in spans]


def side_by_side(jobs):
    """Folders and frequencies of (name, deck text, spans) jobs, run in parallel."""
    with ThreadPoolExecutor(max_workers=min(WORKERS, len(jobs))) as pool:
        return list(pool.map(lambda job: frequencies(*job), jobs))


def room_header(folder):
    """The corner's header with its temperature and supply set to the trim conditions."""
    text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    text, temps = re.subn(r"^\.temp\s+\S+", f".temp {TRIM_TEMP}", text, flags=re.MULTILINE)
    text, supplies = re.subn(r"^\.param\s+vdd\s*=\s*\S+", f".param vdd={TRIM_VDD}", text,
                             flags=re.MULTILINE)
    if temps != 1 or supplies != 1:
        raise measure.MeasureError("the corner header has no single .temp and vdd line to move")
    path = Path(folder) / "header_trim.spice"
    path.write_text(text)
    return path


def band_codes(vdd, header=None, codes=CODES, name="codes"):
    """Frequency of each band code at TRIM_CONTROL, stepped in one transient."""
    text, spans = deck(f"JACL band codes at {TRIM_CONTROL} V", codes, TRIM_CONTROL, vdd, header)
    return frequencies(name, text, spans)[1]


def search_codes(measure_codes, target=TARGET, first=FIRST_CODES):
    """Frequencies of just enough codes to find the one nearest the target. The frequency
    falls with the code, so the nearest measured code is the nearest of all once both of its
    neighbours are measured too."""
    measured = {}
    todo = list(first)
    while todo:
        measured.update(zip(todo, measure_codes(todo)))
        codes = sorted(measured)
        best = measure.nearest_code(codes, [measured[code] for code in codes], target)
        todo = [code for code in (best - 1, best + 1) if code in CODES and code not in measured]
    return measured


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--frozen", action="store_true",
                        help="trim at 27 C and 1.8 V, then sweep at the corner")
    args = parser.parse_args()
    corner = provenance.check_run()
    vdd = float(corner["vdd"])

    # BAND CODE AT 0.9 V
    # The frozen rows and the mismatch samples (SIGNOFF_SEED set) judge only the working range
    # of the trimmed band, so they step only the codes that the search needs.
    short = args.frozen or bool(os.environ.get("SIGNOFF_SEED"))
    if short:
        supply, header = (TRIM_VDD, room_header(os.environ["SIGNOFF_DIR"])) if args.frozen else (vdd, None)
        runs = iter(range(len(CODES)))
        code_freq = search_codes(lambda codes: band_codes(supply, header, codes, f"codes_{next(runs)}"))
    else:
        code_freq = dict(zip(CODES, band_codes(vdd)))
    measured = sorted(code_freq)
    code = measure.nearest_code(measured, [code_freq[c] for c in measured], TARGET)

    # TUNING SWEEP IN THE TRIMMED BAND
    levels = CONTROLS if short else SWEEP
    jobs = [(f"tuning_{round(level * 1000)}mv",) + deck(f"JACL band code {code} at {level} V",
                                                       [code], level, vdd, oxide=True)
            for level in levels]
    runs = side_by_side(jobs)
    sweep = {level: freqs[0] for level, (_, freqs) in zip(levels, runs)}
    oxide = max(measure.read_labelled(folder / "oxide.txt", "oxide", 1)[0] for folder, _ in runs)
    tuning = [sweep[level] for level in CONTROLS]
    ratio, slope = measure.kvco_ratio(CONTROLS, tuning)
    magnitude = [abs(value) for value in slope]

    figures = {
        "code": code,
        "fmin_ghz": min(tuning) / 1e9,
        "fmax_ghz": max(tuning) / 1e9,
        "kvco_ratio": ratio,
        "kvco_min_mhz_v": min(magnitude) / 1e6,
        "kvco_max_mhz_v": max(magnitude) / 1e6,
        "trim_error_mhz": (code_freq[code] - TARGET) / 1e6,
        "oxide_max_v": oxide,
    }
    if not short:
        figures["f0v_ghz"] = sweep[0.0] / 1e9
        steps = [abs(code_freq[c + 1] - code_freq[c]) for c in CODES[:-1]]
        figures["band_step_max_mhz"] = max(steps) / 1e6
        figures.update({f"code{index}_ghz": freq / 1e9 for index, freq in sorted(code_freq.items())})
    figures.update({f"f{round(level * 1000)}mv_ghz": freq / 1e9 for level, freq in sorted(sweep.items())})
    for name, value in figures.items():
        print(measure.format_figure(name, value))


if __name__ == "__main__":
    main()
