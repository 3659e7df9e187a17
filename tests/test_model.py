import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "model"), str(ROOT / "benches")]
import jacl_model
import model as bench
from jacl_model import ModelError

COIL, LOSS = 2.0e-9, 3.0
FREQUENCY = 2.442e9
OMEGA = 2 * math.pi * FREQUENCY


# TANK EQUATIONS
def test_resonance_of_lossless_tank():
    assert jacl_model.resonance(2e-9, 0.0, 2e-12) == pytest.approx(2.516462e9, rel=1e-6)


def test_resonance_cancels_the_admittance():
    capacitance = 1.8e-12
    frequency = jacl_model.resonance(COIL, LOSS, capacitance)
    omega = 2 * math.pi * frequency
    admittance = 1 / (LOSS + 1j * omega * COIL) + 1j * omega * capacitance
    assert abs(admittance.imag) < 1e-9 * omega * capacitance
    assert jacl_model.resonance(COIL, LOSS, 2 * capacitance) < 0.75 * frequency


def test_coil_conductance():
    reactance = OMEGA * COIL
    assert jacl_model.coil_conductance(COIL, LOSS, FREQUENCY) == pytest.approx(
        LOSS / (LOSS ** 2 + reactance ** 2), rel=1e-12)


def test_describing_capacitance_of_known_curves():
    theta = jacl_model.ANGLES
    assert jacl_model.describing_capacitance(np.full_like(theta, 3e-13)) == pytest.approx(3e-13)
    # odd terms average out, and C0 + c2 v^2 at amplitude a gives C0 + c2 a^2 / 4
    amplitude = 0.4
    voltage = amplitude * np.cos(theta)
    assert jacl_model.describing_capacitance(1e-13 + 5e-14 * voltage) == pytest.approx(1e-13)
    assert jacl_model.describing_capacitance(1e-13 + 5e-13 * voltage ** 2) == pytest.approx(
        1e-13 + 5e-13 * amplitude ** 2 / 4)


# PHASE NOISE
def test_leeson_known_answer():
    # 4 kT / P at 300 K and 1 mW is 1.65678e-17, and (2.4 GHz / (2 x 10 x 1 MHz))^2 is 14400
    value = jacl_model.leeson(2.4e9, 1e6, 2.0, 300.0, 1e-3, 10.0)
    assert value == pytest.approx(-126.2236, abs=0.01)
    assert jacl_model.leeson(2.4e9, 1e6, 2.0, 300.0, 1e-3, 10.0, flicker_corner=1e6) == pytest.approx(
        value + 10 * math.log10(2), abs=1e-9)


def test_frequency_noise_known_answer():
    assert jacl_model.frequency_noise_dbc(100.0, 1e6) == pytest.approx(-103.0103, abs=1e-3)
    assert jacl_model.add_dbc(-100.0, -100.0) == pytest.approx(-96.9897, abs=1e-3)


# TABLES OF A KNOWN TANK
def flat_ratios(control, ratio=0.8):
    """Gate ratios that hold still from 0.2 to 1.6 V and fall off differently for each pair
    outside, so that the fit can tell the pairs apart."""
    below, above = max(0.0, 0.2 - control), max(0.0, control - 1.6)
    return (ratio - 0.2 * below, ratio - 0.1 * above, ratio - 0.3 * below ** 2 - 0.15 * above)


def write_tank(folder, ratio=0.8, coupling=(4e-12, 1.5e-12, 1.8e-12), fixed=4e-14,
               rest=1.0e-12, step=5e-14, noise=2e-11, harmonics=(0.0, 0.0), shunt=1.6e-12):
    """Tables of a tank whose array does not tune in the working range and whose core
    conductance is linear in amplitude."""
    lines = [f"# frequency_hz {FREQUENCY:g}", "# taps_v 0.2 0.9 1.1"]
    for control in np.arange(-0.3, 2.11, 0.1):
        ratios = flat_ratios(control, ratio)
        capacitance = fixed + sum(c * (1 - k) / 2 for c, k in zip(coupling, ratios))
        lines.append(f"{control:.2f} 1e-4 {OMEGA * capacitance:.9g} "
                     + " ".join(f"{k:.9g} 0.001" for k in ratios))
    (folder / "array.txt").write_text("\n".join(lines) + "\n")
    lines = [f"# frequency_hz {FREQUENCY:g}", f"# coil_h_ohm {COIL} {LOSS}"]
    lines += [f"{code} 2e-4 {OMEGA * (rest + code * step):.9g}" for code in range(8)]
    (folder / "rest.txt").write_text("\n".join(lines) + "\n")
    lines = [f"# frequency_hz {FREQUENCY:g}", f"# noise_a_corner_hz {noise} 0", f"# shunt_f {shunt}"]
    lines += [f"{amplitude} {-0.012 + 0.006 * amplitude:.6g} {OMEGA * 3e-13:.9g} "
              + " ".join(str(ratio) for ratio in harmonics) for amplitude in (0.6, 1.0, 1.4)]
    (folder / "core.txt").write_text("\n".join(lines) + "\n")
    return fixed + sum(c * (1 - ratio) / 2 for c in coupling)


def test_oscillator_of_a_known_tank(tmp_path):
    array = write_tank(tmp_path)
    oscillator = jacl_model.load(tmp_path, 27.0)
    assert list(oscillator.array.coupling) == pytest.approx([4e-12, 1.5e-12, 1.8e-12], rel=1e-6)
    point = oscillator.operating(4, 0.9)
    total = array + 1.0e-12 + 4 * 5e-14 + 3e-13
    assert point.frequency == pytest.approx(jacl_model.resonance(COIL, LOSS, total), rel=1e-9)
    load = jacl_model.coil_conductance(COIL, LOSS, point.frequency) + 1e-4 + 2e-4
    assert -0.012 + 0.006 * point.amplitude == pytest.approx(-load, rel=1e-6)
    # Leeson at the operating point, worked out here from its parts
    temperature = 300.15
    factor = 1 + 2e-11 ** 2 / (4 * jacl_model.BOLTZMANN * temperature * load)
    power = point.amplitude ** 2 * load / 2
    quality = 2 * math.pi * point.frequency * total / load
    expected = 10 * math.log10(2 * factor * jacl_model.BOLTZMANN * temperature / power
                               * (1 + (point.frequency / (2 * quality * 1e6)) ** 2))
    assert oscillator.leeson(4, 0.9) == pytest.approx(expected, abs=1e-6)


def test_groszkowski_known_answer():
    assert jacl_model.groszkowski({3: 0.04}) == pytest.approx(-0.0064)
    assert jacl_model.groszkowski({3: 0.04, 5: 0.01}) == pytest.approx(-0.0064 - 0.0012)


def test_harmonics_pull_the_frequency_down(tmp_path):
    array = write_tank(tmp_path)
    plain = jacl_model.load(tmp_path, 27.0).frequency(4, 0.9)
    # a driven tank of the same capacitance as the model's passes the ratios on unscaled
    total = array + 1.0e-12 + 4 * 5e-14 + 3e-13
    write_tank(tmp_path, harmonics=(0.04, 0.01), shunt=total - 3e-13)
    pulled = jacl_model.load(tmp_path, 27.0).frequency(4, 0.9)
    assert pulled / plain - 1 == pytest.approx(-0.0076, rel=1e-6)


def test_trim_picks_the_nearest_code(tmp_path):
    write_tank(tmp_path)
    oscillator = jacl_model.load(tmp_path, 27.0)
    code, frequencies = oscillator.trim()
    assert code == min(range(8), key=lambda c: abs(frequencies[c] - jacl_model.TARGET))
    assert frequencies[7] < frequencies[0]


def test_rising_array_capacitance_gives_negative_kvco(tmp_path):
    write_tank(tmp_path)
    text = (tmp_path / "array.txt").read_text().splitlines()
    rows = []
    for line in text[2:]:
        words = line.split()
        control = float(words[0])
        # gates hold more of their own capacitance as the control rises
        ratios = [k - 0.05 * control for k in flat_ratios(control, 0.9)]
        capacitance = 4e-14 + sum(c * (1 - k) / 2 for c, k in zip((4e-12, 1.5e-12, 1.8e-12), ratios))
        rows.append(f"{words[0]} 1e-4 {OMEGA * capacitance:.9g} " + " ".join(f"{k:.9g} 0" for k in ratios))
    (tmp_path / "array.txt").write_text("\n".join(text[:2] + rows) + "\n")
    oscillator = jacl_model.load(tmp_path, 27.0)
    assert oscillator.kvco(4, 0.9) < 0
    assert all(slope < 0 for slope in oscillator.pair_kvco(4, 0.9))
    assert sum(oscillator.pair_kvco(4, 0.9)) == pytest.approx(oscillator.kvco(4, 0.9), rel=0.05)


# BROKEN TABLES
def test_missing_table_fails(tmp_path):
    write_tank(tmp_path)
    (tmp_path / "core.txt").unlink()
    with pytest.raises(ModelError, match="missing"):
        jacl_model.load(tmp_path, 27.0)


@pytest.mark.parametrize("table, old, new", [
    ("array.txt", "0.8 0.001", "0.8 x"),
    ("array.txt", "0.8 0.001", "1.2 0.001"),
    ("rest.txt", "# coil_h_ohm", "# coil"),
    ("rest.txt", "\n7 ", "\n6 "),
    ("core.txt", "-0.0084", "0.0084"),
    ("core.txt", "# shunt_f", "# shunt"),
    ("array.txt", "# taps_v 0.2 0.9 1.1", "# taps_v 0.2 0.9"),
])
def test_garbled_table_fails(tmp_path, table, old, new):
    write_tank(tmp_path)
    path = tmp_path / table
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(ModelError):
        jacl_model.load(tmp_path, 27.0)


def test_short_row_fails(tmp_path):
    write_tank(tmp_path)
    path = tmp_path / "rest.txt"
    path.write_text(path.read_text() + "3 1e-4\n")
    with pytest.raises(ModelError, match="columns"):
        jacl_model.load(tmp_path, 27.0)


# BENCH MEASUREMENTS
def test_fundamental_of_a_known_wave():
    time = np.arange(0, 10 / FREQUENCY, 1e-12)
    wave = 0.7 * np.cos(OMEGA * time + 0.3) + 0.2 * np.cos(3 * OMEGA * time) + 0.05
    value = bench.fundamental(time, wave, FREQUENCY)
    assert abs(value) == pytest.approx(0.7, rel=2e-3)
    assert math.atan2(value.imag, value.real) == pytest.approx(0.3, abs=3e-3)


def test_flicker_corner_of_a_known_spectrum():
    frequency = np.logspace(3, 9, 121)
    density = np.sqrt(1e-22 * (1 + 1e5 / frequency))
    assert bench.flicker_corner(frequency, density) == pytest.approx(1e5, rel=0.13)
    assert bench.flicker_corner(frequency, np.full_like(frequency, 1e-11)) == 0.0


def test_noise_spectrum_must_reach_the_offset(tmp_path):
    path = tmp_path / "fm_noise.txt"
    offsets = np.logspace(4, 5.5, 16)
    path.write_text("".join(f"{f:.6e} {10.0:.6e}\n" for f in offsets))
    with pytest.raises(Exception, match="miss"):
        bench.read_noise(path)
    offsets = np.logspace(4, 7, 31)
    path.write_text("".join(f"{f:.6e} {1e4 / f:.6e}\n" for f in offsets))
    found, density = bench.read_noise(path)
    assert bench.at_offset(found, density) == pytest.approx((1e4 / 1e6) ** 2, rel=1e-4)
    path.write_text("garbled\n")
    with pytest.raises(Exception):
        bench.read_noise(path)
