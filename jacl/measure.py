import math
from pathlib import Path

import numpy as np

from jacl import netlist

SETTLE_TOLERANCE = 2e-4   # halves of a window may differ by 0.02 %
MIN_CYCLES = 20           # cycles in each half of a window


class MeasureError(RuntimeError):
    pass


def read_columns(path, names):
    """Read an ngspice wrdata file whose columns are (time, value) pairs."""
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(x) for x in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {line[:60]!r}")
        if len(values) != 2 * len(names):
            raise MeasureError(f"{path}:{number}: {len(values)} columns, expected {2 * len(names)}")
        rows.append(values)
    if len(rows) < 10:
        raise MeasureError(f"{path} holds {len(rows)} rows")
    data = np.array(rows)
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    for column in range(2, data.shape[1], 2):
        if not np.array_equal(data[:, column], time):
            raise MeasureError(f"{path}: columns are not on one time base")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite values")
    return time, {name: data[:, 2 * index + 1] for index, name in enumerate(names)}


def read_labelled(path, label, count):
    """The count numbers after label on the one line that an ngspice echo wrote."""
    path = Path(path)
    words = path.read_text().split() if path.exists() else []
    if len(words) != count + 1 or words[0] != label:
        raise MeasureError(f"{path}: no {label} figures")
    try:
        return [float(word) for word in words[1:]]
    except ValueError:
        raise MeasureError(f"{path}: not a number in {' '.join(words)[:60]!r}") from None


def rising_crossings(time, value, level=0.0):
    """Times at which value rises through level, by linear interpolation."""
    above = value >= level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def window(time, start, stop):
    if start >= stop:
        raise MeasureError(f"empty window {start} to {stop}")
    if time[0] > start or time[-1] < stop:
        raise MeasureError(f"window {start:.3g} to {stop:.3g} s lies outside the run "
                           f"({time[0]:.3g} to {time[-1]:.3g} s)")
    return (time >= start) & (time <= stop)


def frequency(time, value, start, stop):
    """Mean frequency over whole cycles between start and stop, with cycle count."""
    crossings = rising_crossings(time, value)
    crossings = crossings[(crossings >= start) & (crossings <= stop)]
    cycles = len(crossings) - 1
    if cycles < 1:
        raise MeasureError(f"no whole cycle between {start:.3g} and {stop:.3g} s")
    return cycles / (crossings[-1] - crossings[0]), cycles


def settled_frequency(time, value, start, stop, tolerance=SETTLE_TOLERANCE, min_cycles=MIN_CYCLES):
    """Frequency over a window whose two halves must agree within tolerance."""
    window(time, start, stop)
    middle = 0.5 * (start + stop)
    first, first_cycles = frequency(time, value, start, middle)
    second, second_cycles = frequency(time, value, middle, stop)
    if min(first_cycles, second_cycles) < min_cycles:
        raise MeasureError(f"{min(first_cycles, second_cycles)} cycles in a half, "
                           f"at least {min_cycles} needed")
    drift = abs(second - first) / first
    if drift > tolerance:
        raise MeasureError(f"not settled: halves at {first / 1e9:.6f} and {second / 1e9:.6f} GHz "
                           f"differ by {drift * 100:.4f} %")
    whole, _ = frequency(time, value, start, stop)
    return whole


def trapezoidal_frequency(measured, step):
    """Frequency of a resonance that a transient at a fixed trapezoidal step shows as measured.
    The rule turns w into (2/h) atan(w h / 2), 0.22 % low at 2.6 GHz and 10 ps."""
    if step <= 0 or not 0 < measured * step < 0.5:
        raise MeasureError(f"no trapezoidal correction for {measured:g} Hz at a {step:g} s step")
    return math.tan(math.pi * measured * step) / (math.pi * step)


def tran_step(deck):
    """Largest step of the deck's .tran line: its TMAX, else the smaller of TSTEP and a fiftieth
    of the span, as ngspice takes it."""
    lines = [line.split() for line in deck.splitlines() if line.lower().startswith(".tran")]
    if len(lines) != 1:
        raise MeasureError(f"{len(lines)} .tran lines in the deck, one expected")
    values = []
    for word in lines[0][1:]:
        if word.lower() == "uic":
            continue
        try:
            values.append(netlist.number(word))
        except netlist.NetlistError:
            raise MeasureError(f"not a number in the .tran line: {word}") from None
    if len(values) < 2:
        raise MeasureError("the .tran line has no step and stop time")
    if len(values) >= 4:
        return values[3]
    start = values[2] if len(values) == 3 else 0.0
    return min(values[0], (values[1] - start) / 50)


def peak_to_peak(time, value, start, stop):
    inside = window(time, start, stop)
    return float(value[inside].max() - value[inside].min())


def average(time, value, start, stop):
    """Time average over the window (trapezoidal, for uneven steps)."""
    inside = window(time, start, stop)
    integral = np.trapezoid(value[inside], time[inside])
    return float(integral / (time[inside][-1] - time[inside][0]))


def cycle_peaks(time, value):
    """Largest value within each cycle between rising crossings, at the cycle end."""
    crossings = rising_crossings(time, value)
    if len(crossings) < 3:
        raise MeasureError("fewer than two cycles")
    index = np.searchsorted(time, crossings)
    peaks = [value[a:b].max() for a, b in zip(index[:-1], index[1:])]
    return crossings[1:], np.array(peaks)


def settled_peak(time, value, final_cycles=20):
    """Mean cycle peak over the last final_cycles cycles, which must agree within 1 %."""
    _, peaks = cycle_peaks(time, value)
    if len(peaks) < final_cycles:
        raise MeasureError(f"{len(peaks)} cycles, the final level needs {final_cycles}")
    final = peaks[-final_cycles:].mean()
    if final <= 0:
        raise MeasureError("no oscillation")
    spread = peaks[-final_cycles:].std() / final
    if spread > 0.01:
        raise MeasureError(f"envelope still moving at the end ({spread * 100:.2f} % spread)")
    return float(final)


def envelope_t90(time, value, start, final=None, final_cycles=20, fraction=0.9):
    """Time from start until the cycle envelope first reaches fraction of the final value,
    which is the run's own last cycles unless given."""
    ends, peaks = cycle_peaks(time, value)
    if final is None:
        final = settled_peak(time, value, final_cycles)
    reached = np.nonzero(peaks >= fraction * final)[0]
    if not len(reached):
        raise MeasureError(f"the envelope never reaches {fraction:.0%} of {final:.4g}")
    return float(ends[reached[0]] - start), float(final)


def kvco_ratio(control, freq):
    """Largest over smallest tuning slope magnitude between successive control points.

    Every step must have the same sign, so a fold-back inside the range fails."""
    control = np.asarray(control, dtype=float)
    freq = np.asarray(freq, dtype=float)
    if control.shape != freq.shape or len(control) < 3:
        raise MeasureError("control and frequency lists must match, with three points or more")
    step = np.diff(control)
    if np.any(step <= 0):
        raise MeasureError("control points must rise")
    slope = np.diff(freq) / step
    if not (np.all(slope < 0) or np.all(slope > 0)):
        raise MeasureError(f"tuning slope changes sign or is flat inside the range: {slope}")
    magnitude = np.abs(slope)
    return float(magnitude.max() / magnitude.min()), slope


def nearest_code(codes, freqs, target):
    if len(codes) != len(freqs) or not codes:
        raise MeasureError("codes and frequencies must match")
    error = [abs(f - target) for f in freqs]
    return codes[int(np.argmin(error))]


def divide_ratio(time, fast, slow, start, stop, threshold_fast=0.0, threshold_slow=None):
    """Input cycles per output cycle between the first and last output edge in the window."""
    if threshold_slow is None:
        raise MeasureError("output threshold missing")
    out = rising_crossings(time, slow, threshold_slow)
    out = out[(out >= start) & (out <= stop)]
    if len(out) < 2:
        raise MeasureError("fewer than two output edges")
    fast_edges = rising_crossings(time, fast, threshold_fast)
    count = np.count_nonzero((fast_edges >= out[0]) & (fast_edges < out[-1]))
    return count / (len(out) - 1)


def first_exact_division(time, fast, slow, start, ratio, run, threshold_slow, threshold_fast=0.0):
    """Time from start to the first of run successive output periods of exactly ratio input cycles."""
    out = rising_crossings(time, slow, threshold_slow)
    out = out[out >= start]
    fast_edges = rising_crossings(time, fast, threshold_fast)
    good = 0
    for index in range(len(out) - 1):
        count = np.count_nonzero((fast_edges >= out[index]) & (fast_edges < out[index + 1]))
        good = good + 1 if count == ratio else 0
        if good == run:
            return float(out[index + 1 - run] - start)
    raise MeasureError(f"no {run} successive periods of {ratio} input cycles")


def format_figure(name, value):
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    return f"{name} = {value:.6g}"
