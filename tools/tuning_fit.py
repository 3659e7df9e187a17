#!/usr/bin/env python3
import argparse
import math
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
from jacl_model import ANGLES, describing_capacitance
CV_TABLE = ROOT / "doc" / "tables" / "cv_varactor.txt"
CV_WIDTH = 10.0                  # um of the tabulated device
UNIT_WIDTH = 20.0                # um of one varactor unit
MIM_DENSITY = 2.0e-15            # F/um2 of cap_mim_m3_1
COIL = 1.97e-9
TARGET = 2.442e9
TRIM_CONTROL = 0.9
CONTROLS = np.round(np.arange(0.4, 1.41, 0.2), 3)
OXIDE_LIMIT = 1.98
CONTROL_RANGE = (0.0, 1.6)       # allowed VCTRL, the synthesizer clamps it there
OXIDE_MARGIN = 0.05              # V below the oxide limit, for the fit's own error
TAP_FLOOR = 0.05                 # V, lowest tap at the hottest corner
TAP_CEILING = 1.42               # V, highest tap at the coldest corner (1.62 V supply)
BUILT_TAPS = (0.225, 0.869, 1.139)   # V at 27 C, ladder bench at tt
BUILT_DRIFT = -1.77e-3               # V/K, ladder bench from -40 to 125 C


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    vdd: float
    cap: float                   # MIM density factor of the cap corner
    swing: float                 # differential tank amplitude, V peak


# Swings are the whole circuit's (normal bench, tank_vpp_mv / 2). The last two are crossings.
CORNERS = [
    Corner("tt", "tt", 27, 1.8, 1.0, 0.90),
    Corner("ss_cold", "ss", -40, 1.62, 1.115, 0.81),
    Corner("ss_hot", "ss", 125, 1.62, 1.115, 0.87),
    Corner("ff_cold", "ff", -40, 1.98, 0.89, 0.94),
    Corner("ff_hot_low", "ff", 125, 1.62, 0.89, 0.85),
    Corner("ss_cold_high", "ss", -40, 1.98, 0.89, 0.90),
]


@dataclass(frozen=True)
class Resonator:
    taps: tuple                  # VB1..VB3 at 27 C, V
    drift: float                 # tap temperature coefficient, V/K
    units: tuple                 # varactor units on each side of each pair
    coupling: float              # Cc over the unit's largest capacitance, per unit


# C-V TABLES
def load_cv(path=CV_TABLE):
    lines = Path(path).read_text().splitlines()
    names = lines[1].lstrip("# ").split()
    data = np.loadtxt(path, comments="#")
    if data.shape[1] != len(names):
        raise ValueError(f"{path}: {data.shape[1]} columns against {len(names)} names")
    tables = {}
    for column, name in enumerate(names[1:], 1):
        _, _, process, temp = name.split("_")
        tables[process, float(temp[:-1])] = data[:, column] / CV_WIDTH
    return data[:, 0], tables


def table_at(voltage, tables, process, temp):
    """Capacitance per um at a temperature, interpolated linearly between tabulated ones."""
    temps = sorted(t for p, t in tables if p == process)
    if not temps:
        raise ValueError(f"no C-V table for process {process}")
    temp = min(max(temp, temps[0]), temps[-1])
    upper = next(t for t in temps if t >= temp)
    lower = max(t for t in temps if t <= temp)
    if upper == lower:
        return tables[process, lower]
    share = (temp - lower) / (upper - lower)
    return (1 - share) * tables[process, lower] + share * tables[process, upper]


# DESCRIBING FUNCTION
def effective_capacitance(voltage, per_um, bias, amplitude):
    """Fundamental capacitance of C(v) driven by bias + amplitude cos(theta)."""
    bias = np.atleast_1d(bias)[:, None]
    swing = bias + np.atleast_1d(amplitude)[:, None] * np.cos(ANGLES)
    # the curve is flat in deep inversion and accumulation, so the ends may be held 0.2 V out
    if swing.min() < voltage[0] - 0.2 or swing.max() > voltage[-1] + 0.2:
        raise ValueError(f"gate to well voltage {swing.min():.2f} to {swing.max():.2f} V "
                         "runs off the C-V table")
    return describing_capacitance(np.interp(swing, voltage, per_um))


# RESONATOR
def taps_at(resonator, temp):
    return np.array(resonator.taps) + resonator.drift * (temp - 27.0)


def array_capacitance(resonator, corner, control, cv):
    """Differential capacitance of the three pairs, and the largest oxide voltage."""
    voltage, tables = cv
    per_um = table_at(voltage, tables, corner.process, corner.temp)
    control = np.atleast_1d(control).astype(float)
    total = np.zeros_like(control)
    oxide = 0.0
    unit_max = per_um.max() * UNIT_WIDTH
    for tap, units in zip(taps_at(resonator, corner.temp), resonator.units):
        coupling = resonator.coupling * units * unit_max * corner.cap
        side = corner.swing / 2
        gate = np.full_like(control, side * 0.8)
        for _ in range(4):
            varactor = units * UNIT_WIDTH * effective_capacitance(voltage, per_um, control - tap, gate)
            gate = side * coupling / (coupling + varactor)
        series = coupling * varactor / (coupling + varactor)
        total += series / 2
        oxide = max(oxide, float(np.max(np.abs(control - tap) + gate)))
    return total, oxide


def tuning(resonator, corner, cv, controls=CONTROLS):
    """Frequencies at the controls with the band trimmed to TARGET at TRIM_CONTROL."""
    at_trim, _ = array_capacitance(resonator, corner, TRIM_CONTROL, cv)
    tank = 1 / (COIL * (2 * np.pi * TARGET) ** 2)
    fixed = tank - at_trim[0]
    array, _ = array_capacitance(resonator, corner, controls, cv)
    return 1 / (2 * np.pi * np.sqrt(COIL * (fixed + array))), fixed


def kvco(resonator, corner, cv):
    freq, fixed = tuning(resonator, corner, cv)
    slope = np.diff(freq) / np.diff(CONTROLS)
    return slope, freq, fixed


def score(resonator, cv, corners=CORNERS):
    """Worst Kvco ratio over the corners, with penalties for a short range or a mixed sign."""
    worst = 0.0
    for corner in corners:
        taps = taps_at(resonator, corner.temp)
        if taps[0] < TAP_FLOOR or taps[-1] > TAP_CEILING:
            return math.inf
        slope, freq, fixed = kvco(resonator, corner, cv)
        if np.any(slope >= 0) or fixed < 0.8e-12:
            return math.inf
        oxide = max(array_capacitance(resonator, corner, limit, cv)[1] for limit in CONTROL_RANGE)
        if oxide > OXIDE_LIMIT - OXIDE_MARGIN:
            return math.inf
        worst = max(worst, slope.min() / slope.max())
        if corner.name == "tt":
            mean = -slope.mean() / 1e6
            worst += 0.02 * max(0.0, 175 - mean) + 0.02 * max(0.0, mean - 215)
    return worst


def search(cv, seed=1, draws=3000, rounds=4):
    """Random draws, then coordinate steps around the best one."""
    generator = np.random.default_rng(seed)
    best, best_score = None, math.inf
    for _ in range(draws):
        candidate = Resonator(
            taps=tuple(np.round(np.sort(generator.uniform([0.05, 0.5, 1.0], [0.4, 1.0, 1.4])), 3)),
            drift=-1.7e-3,
            units=tuple(int(u) for u in generator.integers(4, 24, 3)),
            coupling=float(np.round(generator.uniform(3, 8), 2)),
        )
        value = score(candidate, cv)
        if value < best_score:
            best, best_score = candidate, value
    steps = {"taps": 0.01, "units": 1, "coupling": 0.1}
    for _ in range(rounds):
        improved = True
        while improved:
            improved = False
            for field, step in steps.items():
                current = getattr(best, field)
                for index in range(3 if field != "coupling" else 1):
                    for sign in (-1, 1):
                        if field == "coupling":
                            value = round(current + sign * step, 2)
                        else:
                            value = list(current)
                            value[index] = round(value[index] + sign * step, 3)
                            value = tuple(value)
                        candidate = replace(best, **{field: value})
                        try:
                            candidate_score = score(candidate, cv)
                        except ValueError:
                            continue
                        if candidate_score < best_score - 1e-6:
                            best, best_score, improved = candidate, candidate_score, True
    return best, best_score


def report(resonator, cv, corners=CORNERS):
    lines = [f"taps at 27 C: {', '.join(f'{t:.3f}' for t in resonator.taps)} V, "
             f"drift {resonator.drift * 1e3:.2f} mV/K",
             f"units a side: {', '.join(str(u) for u in resonator.units)}, "
             f"Cc {resonator.coupling:.2f} x the unit's largest C per unit",
             "corner kvco_ratio kvco_min_mhz_v kvco_max_mhz_v f_0v_over_f_09 oxide_v fixed_pf "
             "taps_v"]
    for corner in corners:
        slope, freq, fixed = kvco(resonator, corner, cv)
        ends, _ = tuning(resonator, corner, cv, np.array([CONTROL_RANGE[0], TRIM_CONTROL]))
        _, oxide_low = array_capacitance(resonator, corner, CONTROL_RANGE[0], cv)
        _, oxide_high = array_capacitance(resonator, corner, CONTROL_RANGE[1], cv)
        taps = " ".join(f"{t:.3f}" for t in taps_at(resonator, corner.temp))
        lines.append(f"{corner.name} {slope.min() / slope.max():.3f} {-slope.max() / 1e6:.1f} "
                     f"{-slope.min() / 1e6:.1f} {ends[0] / ends[1]:.4f} "
                     f"{max(oxide_low, oxide_high):.3f} {fixed * 1e12:.3f} {taps}")
    return "\n".join(lines)


def built():
    """The resonator as built: the pairs of tools/make_varactor.py on the ladder's taps."""
    sys.path.insert(0, str(ROOT / "tools"))
    import make_varactor
    ratios = {ratio for _, _, ratio, _ in make_varactor.PAIRS}
    if len(ratios) != 1:
        raise ValueError("the fit takes one coupling ratio for every pair")
    return Resonator(taps=BUILT_TAPS, drift=BUILT_DRIFT,
                     units=tuple(units for _, units, _, _ in make_varactor.PAIRS),
                     coupling=ratios.pop())


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", type=Path)
    parser.add_argument("--draws", type=int, default=3000)
    args = parser.parse_args()
    cv = load_cv()
    best, _ = search(cv, draws=args.draws)
    text = ("# generated by tools/tuning_fit.py from the C-V table\n# BEST FIT\n" + report(best, cv)
            + "\n# AS BUILT\n" + report(built(), cv) + "\n")
    if args.out:
        args.out.write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
