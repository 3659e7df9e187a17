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


# TAIL CURRENT THROUGH AM-TO-FM
TAIL_ROWS = [
    # control, frequency without and with 0.2 mA, tail voltage, tail noise
    (0.4, 2.500e9, 2.496e9, 1.40, 5e-9),
    (0.9, 2.450e9, 2.447e9, 1.38, 2e-9),
    (1.4, 2.400e9, 2.398e9, 1.36, 1e-9),
]


def write_tail(path, rows=TAIL_ROWS, step=2e-4, offset=1e6):
    lines = [f"# step_a {step:g}", f"# offset_hz {offset:g}"]
    lines += [" ".join(f"{value:.9g}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_am_to_fm_noise_known_answer():
    # -20 MHz/mA times 5 nA/sqrt(Hz) is 100 Hz/sqrt(Hz), so 1e4 Hz^2/Hz and -83.01 dBc/Hz at 1 MHz
    assert jacl_model.am_to_fm_noise(-2e10, 5e-9) == pytest.approx(1e4, rel=1e-12)
    assert jacl_model.frequency_noise_dbc(1e4, 1e6) == pytest.approx(-83.0103, abs=1e-3)


def test_tail_table_known_answer(tmp_path):
    tail = jacl_model.Tail.read(write_tail(tmp_path / "tail.txt"))
    # 4 MHz lower with 0.2 mA more is -20 MHz/mA, 3 MHz is -15 and 2 MHz is -10
    assert list(tail.gain) == pytest.approx([-2e10, -1.5e10, -1e10], rel=1e-9)
    # 100, 30 and 10 Hz/sqrt(Hz) of frequency noise
    expected = {0.4: -83.0103, 0.9: -93.4679, 1.4: -103.0103}
    for control, level in expected.items():
        value = jacl_model.frequency_noise_dbc(tail.frequency_noise(control), 1e6)
        assert value == pytest.approx(level, abs=1e-3)
    with pytest.raises(ModelError, match="no tail measurement"):
        tail.frequency_noise(0.6)


def test_tail_table_in_either_order(tmp_path):
    forward = jacl_model.Tail.read(write_tail(tmp_path / "forward.txt"))
    backward = jacl_model.Tail.read(write_tail(tmp_path / "backward.txt", TAIL_ROWS[::-1]))
    assert list(backward.control) == list(forward.control) == [0.4, 0.9, 1.4]
    assert list(backward.gain) == pytest.approx(list(forward.gain))
    # the frequencies swapped give a rising frequency with the tail current
    swapped = [(c, raised, base, v, n) for c, base, raised, v, n in TAIL_ROWS]
    assert jacl_model.Tail.read(write_tail(tmp_path / "swapped.txt", swapped)).gain[0] == pytest.approx(2e10)


def test_tail_term_adds_to_the_phase_noise(tmp_path):
    write_tank(tmp_path)
    oscillator = jacl_model.load(tmp_path, 27.0)
    leeson = oscillator.leeson(4, 0.9)
    # 1e4 Hz^2/Hz from the taps and 3e4 from the tail make 4e4, -77.0 dBc/Hz at 1 MHz
    expected = jacl_model.add_dbc(leeson, 10 * math.log10(4e4 / 2e12))
    assert oscillator.phase_noise(4, 0.9, 1e4, 3e4) == pytest.approx(expected, abs=1e-9)
    assert oscillator.phase_noise(4, 0.9, 1e4) < expected - 5


def test_missing_tail_table_fails(tmp_path):
    with pytest.raises(ModelError, match="missing"):
        jacl_model.Tail.read(tmp_path / "tail.txt")


@pytest.mark.parametrize("old, new", [
    ("# step_a 0.0002", "# step_a"),
    ("# step_a 0.0002", "# step_a -0.0002"),
    ("# offset_hz 1e+06", "# offset_hz 100000"),
    ("# offset_hz 1e+06\n", ""),
    ("1.4 5e-09", "1.4 x"),
    ("1.4 5e-09", "1.4 -5e-09"),
    ("1.4 5e-09", "1.4"),
    ("2.496e+09", "2.5e+09"),
    ("\n0.9 ", "\n0.4 "),
])
def test_garbled_tail_table_fails(tmp_path, old, new):
    path = write_tail(tmp_path / "tail.txt")
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(ModelError):
        jacl_model.Tail.read(path)


def test_bench_writes_the_tail_table(tmp_path):
    tail = bench.tail_table(tmp_path / "tail.txt", TAIL_ROWS)
    assert list(tail.gain) == pytest.approx([-2e10, -1.5e10, -1e10], rel=1e-9)
    assert list(tail.noise) == pytest.approx([5e-9, 2e-9, 1e-9])


# BENCH DECKS
@pytest.fixture
def corner_files(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))


def test_tail_decks_change_only_the_tail(corner_files):
    text, _ = bench.trim.deck("JACL band code 2 at 0.4 V", [2], 0.4, 1.62)
    stepped = bench.with_tail_step(text)
    added = [line for line in stepped.splitlines() if line not in text.splitlines()]
    assert added == ["Itail_step 0 xdut.xcore.tail dc 0.0002"]
    assert stepped.replace(added[0] + "\n", "") == text
    # the comparison deck only saves and writes the tail node besides
    watched = bench.with_tail_voltage(text)
    kept = [line for line in watched.splitlines() if "xcore.tail" not in line and "tail.txt" not in line]
    assert kept == [line for line in text.splitlines() if not line.startswith(".save")]
    assert ".save v(lp) v(ln) v(xdut.xcore.tail)" in watched


def test_tail_decks_fail_on_an_unknown_deck(corner_files):
    text, _ = bench.trim.deck("JACL band code 2 at 0.4 V", [2], 0.4, 1.62)
    with pytest.raises(Exception, match="copies"):
        bench.with_tail_step(text.replace(".save", "* save"))
    with pytest.raises(Exception, match="copies"):
        bench.with_tail_voltage(text.replace("wrdata tank.txt tank", ""))


def test_tail_noise_deck_holds_the_tail_node(corner_files):
    deck = bench.tail_noise_deck(1.62, 1.35)
    assert bench.core_loads(1.62, "vdd", "vdd") in deck
    assert "Vhold xcore.tail held 0" in deck
    assert "Vrun held 0 dc 1.35 ac 1" in deck
    assert "noise v(sense) vrun" in deck


def test_noise_deck_writes_each_output_from_its_own_spectrum(corner_files):
    deck = bench.noise_deck(1.62, 0.4, [-2e8, 2e7, -6e7], (0.05, 0.69, 0.96))
    lines = deck.splitlines()
    for index, output in enumerate(bench.NOISE_OUTPUTS):
        at = lines.index(f"wrdata {output}_noise.txt onoise_spectrum")
        assert lines[at - 2].startswith(f"noise v({output}) vctrl")
        assert lines[at - 1] == f"setplot noise{2 * index + 1}"
    assert "Etap1 tap1 0 vb1 0 2e+08" in lines
    assert "Vquiet3 quiet3 0 0.96" in lines
    rb = next(line for line in lines if line.startswith("Erb "))
    assert "vb" not in rb and rb.count("xquiet.g") == 6
