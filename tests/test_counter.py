import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
spec = importlib.util.spec_from_file_location("counter", ROOT / "benches" / "counter.py")
counter = importlib.util.module_from_spec(spec)
spec.loader.exec_module(counter)

BENCH = (CASES / "counter_bench_output.txt").read_text()
RESET = (CASES / "counter_reset_output.txt").read_text()
LABELS = ["code0", "code1", "band_high"]


def write(tmp_path, text, name="output.txt"):
    path = tmp_path / name
    path.write_text(text)
    return path


def bench_output(cases):
    """Bench output holding one passing count check for each (label, count, expected)."""
    lines = []
    for label, count, expected in cases:
        lines.append(f"case {label} 2.5e9 {count} {expected:.3f} {abs(count - expected):.3f}")
        lines.append(f"check {label}_count pass")
    largest = max(abs(count - expected) for _, count, expected in cases)
    lines += [f"cases = {len(cases)}", f"checks = {len(cases)}", f"max_error = {largest:.3f}",
              "failures = 0"]
    return "\n".join(lines) + "\n"


# SELF-CHECKING BENCH
def test_known_output_gives_its_figures(tmp_path):
    figures = counter.parse_bench(write(tmp_path, BENCH), LABELS)
    assert figures["count_error"] == pytest.approx(2.0)
    assert figures["failures"] == 2


@pytest.mark.parametrize("order", [1, -1])
def test_largest_error_wins_in_either_order(tmp_path, order):
    cases = [("low", 9439, 9440.0), ("high", 10041, 10040.6)][::order]
    figures = counter.parse_bench(write(tmp_path, bench_output(cases)), ["low", "high"])
    assert figures["count_error"] == pytest.approx(1.0)
    assert figures["failures"] == 0


def test_truncated_output_fails(tmp_path):
    lines = BENCH.splitlines()
    for end in (len(lines) - 1, len(lines) // 2, 0):
        with pytest.raises(counter.BenchError):
            counter.parse_bench(write(tmp_path, "\n".join(lines[:end]) + "\n"), LABELS)


@pytest.mark.parametrize("old, new", [
    ("10229 10228.572", "10229 1022#.572"),
    ("failures = 2", "failures = two"),
    ("failures = 2", "failures = 1"),
    ("max_error = 2.000", "max_error = 1.000"),
    ("check code0_bits pass", "check code0_bits maybe"),
    ("case code0 2.600000e+09 10400", "case code0 2.600000e+09 none"),
    ("cases = 3", "cases = 3\nerror watchdog at 5000000 ns"),
])
def test_garbled_output_fails(tmp_path, old, new):
    assert old in BENCH
    with pytest.raises(counter.BenchError):
        counter.parse_bench(write(tmp_path, BENCH.replace(old, new)), LABELS)


def test_missing_case_fails(tmp_path):
    with pytest.raises(counter.BenchError):
        counter.parse_bench(write(tmp_path, BENCH), LABELS + ["code7"])


def test_missing_bench_output_fails(tmp_path):
    with pytest.raises(counter.BenchError):
        counter.parse_bench(tmp_path / "absent.txt", LABELS)


# RESET TEST
def test_reset_output_gives_unknown_samples_and_frames(tmp_path):
    figures = counter.parse_reset(write(tmp_path, RESET))
    assert figures["unknown_outputs"] == 5
    assert figures["frames"]["running"] == [9768, 9767, 9768]
    assert figures["frames"]["stopped"] == [9768, 9768, 9769]


@pytest.mark.parametrize("old, new", [
    ("unknown_outputs = 5", "unknown_outputs = 4"),
    ("unknown running samples 259273 unknown 3", "unknown running samples 259273 unknown three"),
    ("start running SDO=x DONE=x", "start running SDO=0 DONE=0"),
    ("frame stopped 16 9769", "frame stopped 15 9769"),
    ("frame running 16 9767 9768.000", "frame running none 9768.000"),
    ("frames = 6", "frames = 6\nerror watchdog at 2000000 ns"),
])
def test_garbled_reset_output_fails(tmp_path, old, new):
    assert old in RESET
    with pytest.raises(counter.BenchError):
        counter.parse_reset(write(tmp_path, RESET.replace(old, new)))


def test_truncated_reset_output_fails(tmp_path):
    lines = RESET.splitlines()
    for end in (len(lines) - 1, len(lines) - 4, 9):
        with pytest.raises(counter.BenchError):
            counter.parse_reset(write(tmp_path, "\n".join(lines[:end]) + "\n"))


def test_missing_reset_output_fails(tmp_path):
    with pytest.raises(counter.BenchError):
        counter.parse_reset(tmp_path / "absent.txt")


# FREQUENCY LIST
def test_frequency_list_holds_the_codes_and_band_edges():
    cases = dict(counter.read_frequencies(CASES / "counter_frequencies.txt"))
    assert len(cases) == 10
    assert cases["code0"] == pytest.approx(2.60e9)
    assert cases["code7"] == pytest.approx(2.30e9)
    assert cases["band_low"] == pytest.approx(2.36e9)
    assert cases["band_high"] == pytest.approx(2.51e9)


@pytest.mark.parametrize("text", [
    "code0 2.6\n",
    "code0 2.6e9 extra\n",
    "code0 fast\n",
    "code0 2.6e9\ncode0 2.5e9\n",
    "# nothing\n",
])
def test_bad_frequency_list_fails(tmp_path, text):
    with pytest.raises(counter.BenchError):
        counter.read_frequencies(write(tmp_path, text))


def test_missing_frequency_list_fails(tmp_path):
    with pytest.raises(counter.BenchError):
        counter.read_frequencies(tmp_path / "absent.txt")


def test_frequency_list_survives_its_own_writer(tmp_path):
    cases = [("code3", 2.471429e9), ("band_low", 2.36e9)]
    counter.write_frequencies(cases, tmp_path / "list.txt")
    assert counter.read_frequencies(tmp_path / "list.txt") == cases
