import math
import subprocess
import numpy as np
import pytest

from jacl import measure


def sine(freq, stop, step=5e-12, amplitude=0.4, phase=0.3):
    time = np.arange(0, stop, step)
    return time, amplitude * np.sin(2 * np.pi * freq * time + phase)


def write_columns(path, time, *values):
    with open(path, "w") as handle:
        for index, t in enumerate(time):
            handle.write(" ".join(f"{t:.12e} {v[index]:.12e}" for v in values) + "\n")


# FREQUENCY

def test_frequency_of_known_sine():
    time, value = sine(2.442e9, 40e-9)
    freq = measure.settled_frequency(time, value, 5e-9, 39e-9)
    assert freq == pytest.approx(2.442e9, rel=1e-6)


def test_frequency_sees_factor_of_two():
    time, value = sine(1.221e9, 60e-9)
    freq = measure.settled_frequency(time, value, 5e-9, 59e-9)
    assert freq == pytest.approx(1.221e9, rel=1e-6)


def test_drifting_frequency_fails_the_halves():
    time = np.arange(0, 40e-9, 5e-12)
    chirp = 2.442e9 * (1 + 0.002 * time / 40e-9)
    value = np.sin(2 * np.pi * np.cumsum(chirp) * 5e-12)
    with pytest.raises(measure.MeasureError, match="not settled"):
        measure.settled_frequency(time, value, 2e-9, 39e-9)


def test_run_ending_inside_the_window_fails():
    time, value = sine(2.442e9, 35e-9)
    with pytest.raises(measure.MeasureError, match="outside"):
        measure.settled_frequency(time, value, 5e-9, 39e-9)


def test_too_few_cycles_fail():
    time, value = sine(2.442e9, 12e-9)
    with pytest.raises(measure.MeasureError, match="cycles in a half"):
        measure.settled_frequency(time, value, 1e-9, 11e-9)


def test_crossings_rise_not_fall():
    time = np.linspace(0, 1, 1001)
    value = np.where(time < 0.3, -1.0, 1.0) * np.where(time > 0.7, -1.0, 1.0)
    rising = measure.rising_crossings(time, value)
    assert len(rising) == 1 and rising[0] == pytest.approx(0.3, abs=1e-3)


# AMPLITUDE

def test_peak_to_peak_and_average():
    time, value = sine(2e9, 20e-9, amplitude=0.5)
    assert measure.peak_to_peak(time, value, 1e-9, 19e-9) == pytest.approx(1.0, rel=1e-3)
    assert measure.average(time, value + 0.25, 1e-9, 19e-9) == pytest.approx(0.25, abs=2e-3)


def test_window_outside_run_fails():
    time, value = sine(2e9, 20e-9)
    with pytest.raises(measure.MeasureError, match="outside"):
        measure.peak_to_peak(time, value, 10e-9, 30e-9)


def test_envelope_t90_of_known_growth():
    time = np.arange(0, 150e-9, 5e-12)
    tau = 10e-9
    envelope = 0.8 * (1 - np.exp(-(time - 10e-9) / tau)).clip(min=1e-3)
    value = envelope * np.sin(2 * np.pi * 2.4e9 * time)
    t90, final = measure.envelope_t90(time, value, 10e-9)
    assert final == pytest.approx(0.8, rel=0.01)
    assert t90 == pytest.approx(tau * np.log(10), abs=0.5e-9)


def test_envelope_t90_against_a_given_final_level():
    time = np.arange(0, 150e-9, 5e-12)
    tau = 10e-9
    envelope = 0.8 * (1 - np.exp(-(time - 10e-9) / tau)).clip(min=1e-3)
    value = envelope * np.sin(2 * np.pi * 2.4e9 * time)
    t90, final = measure.envelope_t90(time, value, 10e-9, final=0.4)
    assert final == 0.4
    assert t90 == pytest.approx(tau * np.log(1 / (1 - 0.36 / 0.8)), abs=1e-9)
    with pytest.raises(measure.MeasureError, match="never reaches"):
        measure.envelope_t90(time, value, 10e-9, final=1.6)


def test_settled_peak_of_a_steady_sine_and_a_growing_one():
    time = np.arange(0, 40e-9, 5e-12)
    assert measure.settled_peak(time, 0.7 * np.sin(2 * np.pi * 2.4e9 * time)) == pytest.approx(0.7, rel=1e-3)
    with pytest.raises(measure.MeasureError, match="still moving"):
        measure.settled_peak(time, (time / 40e-9) * np.sin(2 * np.pi * 2.4e9 * time))


def test_envelope_still_growing_fails():
    time = np.arange(0, 60e-9, 5e-12)
    value = (time / 60e-9) * np.sin(2 * np.pi * 2.4e9 * time)
    with pytest.raises(measure.MeasureError, match="still moving"):
        measure.envelope_t90(time, value, 0.0)


# TUNING

def test_kvco_ratio_known_answer_both_orders():
    control = [0.4, 0.6, 0.8, 1.0]
    rising = [2.40e9, 2.44e9, 2.50e9, 2.52e9]    # slopes 200, 300, 100 MHz/V
    ratio, slope = measure.kvco_ratio(control, rising)
    assert ratio == pytest.approx(3.0)
    swapped = [2.40e9, 2.42e9, 2.48e9, 2.52e9]   # slopes 100, 300, 200 MHz/V
    assert measure.kvco_ratio(control, swapped)[0] == pytest.approx(3.0)


def test_kvco_ratio_falling_curve_both_orders():
    control = [0.4, 0.6, 0.8, 1.0]
    falling = [2.52e9, 2.48e9, 2.42e9, 2.40e9]   # slopes -200, -300, -100 MHz/V
    ratio, slope = measure.kvco_ratio(control, falling)
    assert ratio == pytest.approx(3.0)
    assert slope == pytest.approx([-200e6, -300e6, -100e6])
    swapped = [2.52e9, 2.50e9, 2.44e9, 2.40e9]   # slopes -100, -300, -200 MHz/V
    assert measure.kvco_ratio(control, swapped)[0] == pytest.approx(3.0)


def test_kvco_ratio_not_fooled_by_a_factor_of_two():
    control = [0.4, 0.6, 0.8]
    assert measure.kvco_ratio(control, [2.50e9, 2.46e9, 2.44e9])[0] == pytest.approx(2.0)
    assert measure.kvco_ratio(control, [2.50e9, 2.48e9, 2.44e9])[0] == pytest.approx(2.0)


def test_kvco_ratio_rejects_mixed_sign_and_bad_input():
    with pytest.raises(measure.MeasureError, match="changes sign"):
        measure.kvco_ratio([0.4, 0.6, 0.8], [2.40e9, 2.45e9, 2.44e9])
    with pytest.raises(measure.MeasureError, match="changes sign"):
        measure.kvco_ratio([0.4, 0.6, 0.8], [2.45e9, 2.40e9, 2.44e9])
    with pytest.raises(measure.MeasureError, match="changes sign"):
        measure.kvco_ratio([0.4, 0.6, 0.8], [2.45e9, 2.45e9, 2.44e9])
    with pytest.raises(measure.MeasureError):
        measure.kvco_ratio([0.4, 0.6], [2.40e9, 2.45e9, 2.5e9])
    with pytest.raises(measure.MeasureError):
        measure.kvco_ratio([0.6, 0.4, 0.8], [2.40e9, 2.45e9, 2.5e9])


def test_nearest_code_both_sides():
    assert measure.nearest_code([3, 4, 5], [2.48e9, 2.445e9, 2.40e9], 2.442e9) == 4
    assert measure.nearest_code([3, 4, 5], [2.40e9, 2.445e9, 2.48e9], 2.442e9) == 4
    assert measure.nearest_code([0, 1], [2.43e9, 2.47e9], 2.442e9) == 0
    with pytest.raises(measure.MeasureError):
        measure.nearest_code([], [], 2.442e9)


# DIVISION

def divider_pair(ratio, stop=400e-9, freq=2.4e9, step=5e-12, late=0.0):
    time = np.arange(0, stop, step)
    fast = np.sin(2 * np.pi * freq * time)
    cycles = np.floor(freq * np.clip(time - late, 0, None) - 0.25)
    slow = np.where(((cycles // (ratio // 2)) % 2 == 1) & (time > late), 1.8, 0.0)
    return time, fast, slow


def test_divide_ratio_sixteen_and_eight():
    time, fast, slow = divider_pair(16)
    assert measure.divide_ratio(time, fast, slow, 50e-9, 390e-9, threshold_slow=0.9) == pytest.approx(16, abs=0.01)
    time, fast, slow = divider_pair(8)
    assert measure.divide_ratio(time, fast, slow, 50e-9, 390e-9, threshold_slow=0.9) == pytest.approx(8, abs=0.01)


def test_first_exact_division_counts_from_start():
    time, fast, slow = divider_pair(16, late=100e-9)
    settle = measure.first_exact_division(time, fast, slow, 20e-9, 16, 4, threshold_slow=0.9)
    assert 80e-9 < settle < 100e-9 + 16 / 2.4e9 + 1e-9


def test_missing_division_fails():
    time, fast, _ = divider_pair(16)
    flat = np.zeros_like(time)
    with pytest.raises(measure.MeasureError):
        measure.divide_ratio(time, fast, flat, 50e-9, 390e-9, threshold_slow=0.9)
    with pytest.raises(measure.MeasureError):
        measure.first_exact_division(time, fast, flat, 0.0, 16, 4, threshold_slow=0.9)


# FILES

def test_read_columns_round_trip(tmp_path):
    time, value = sine(2e9, 5e-9)
    path = tmp_path / "wave.txt"
    write_columns(path, time, value, -value)
    read_time, columns = measure.read_columns(path, ["p", "n"])
    assert np.allclose(read_time, time) and np.allclose(columns["n"], -value)


def test_read_columns_missing_and_garbled(tmp_path):
    with pytest.raises(measure.MeasureError, match="missing"):
        measure.read_columns(tmp_path / "none.txt", ["p"])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1\n" * 20 + "1e-9 nan? 3\n")
    with pytest.raises(measure.MeasureError):
        measure.read_columns(garbled, ["p"])
    short = tmp_path / "short.txt"
    short.write_text("0 1 0 2\n" * 20)
    with pytest.raises(measure.MeasureError, match="columns"):
        measure.read_columns(short, ["p"])


def test_format_figure_rejects_nan():
    assert measure.format_figure("fosc_ghz", 2.4421234) == "fosc_ghz = 2.44212"
    with pytest.raises(measure.MeasureError):
        measure.format_figure("fosc_ghz", float("nan"))


def test_labelled_figures_read_and_garbled_fail(tmp_path):
    path = tmp_path / "oxide.txt"
    with pytest.raises(measure.MeasureError):
        measure.read_labelled(path, "oxide", 1)
    for text in ("oxide\n", "oxide 1.8 1.9\n", "stress 1.874\n", "oxide 1.8x\n"):
        path.write_text(text)
        with pytest.raises(measure.MeasureError):
            measure.read_labelled(path, "oxide", 1)
    path.write_text("oxide 1.874\n")
    assert measure.read_labelled(path, "oxide", 1) == pytest.approx([1.874])
    path.write_text("oxide 1.7 1.2 1.9\n")
    assert measure.read_labelled(path, "oxide", 3) == pytest.approx([1.7, 1.2, 1.9])


def test_trapezoidal_frequency_known_answer():
    step, true = 10e-12, 2.5e9
    shown = math.atan(math.pi * true * step) / (math.pi * step)
    assert shown < true * 0.998
    assert measure.trapezoidal_frequency(shown, step) == pytest.approx(true, rel=1e-9)
    assert abs(measure.trapezoidal_frequency(shown, 2 * step) / true - 1) > 1e-3
    for bad_step in (0, -step, 1e-9):
        with pytest.raises(measure.MeasureError):
            measure.trapezoidal_frequency(shown, bad_step)


def test_trapezoidal_frequency_of_an_ngspice_tank(tmp_path):
    inductance, capacitance, step = 2e-9, 2e-12, 10e-12
    true = 1 / (2 * math.pi * math.sqrt(inductance * capacitance))
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    (tmp_path / "tank.sp").write_text(f"""lossless tank at a fixed step
L1 a 0 {inductance}
C1 a 0 {capacitance}
.ic v(a)=1
.tran {step} 20n 0 {step} uic
.control
run
wrdata tank.txt v(a)
.endc
.end
""")
    done = subprocess.run(["ngspice", "-b", "tank.sp"], cwd=tmp_path, capture_output=True, timeout=120)
    assert done.returncode == 0, done.stdout.decode()[-500:]
    time, wave = measure.read_columns(tmp_path / "tank.txt", ["a"])
    shown = measure.settled_frequency(time, wave["a"], 2e-9, 20e-9)
    assert shown / true - 1 < -1e-3
    assert measure.trapezoidal_frequency(shown, step) == pytest.approx(true, rel=1e-4)


def test_tran_step_as_ngspice_takes_it():
    assert measure.tran_step("t\n.tran 5p 240n 0 5p\n") == pytest.approx(5e-12)
    assert measure.tran_step("t\n.tran 5p 240n\n") == pytest.approx(5e-12)
    assert measure.tran_step("t\n.tran 1n 10n\n") == pytest.approx(0.2e-9)
    assert measure.tran_step("t\n.TRAN 10p 1u 0 10p uic\n") == pytest.approx(10e-12)
    for deck in ("t\n", "t\n.tran 5p\n", "t\n.tran 5p 1u\n.tran 5p 2u\n", "t\n.tran five 1u\n"):
        with pytest.raises(measure.MeasureError):
            measure.tran_step(deck)
