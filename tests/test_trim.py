import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("trim", ROOT / "benches" / "trim.py")
trim = importlib.util.module_from_spec(spec)
spec.loader.exec_module(trim)


def test_windows_wait_five_then_three_time_constants():
    starts, spans, stop = trim.windows(3)
    assert starts[0] == 0
    assert spans[0][0] == pytest.approx(trim.START_WAIT)
    assert spans[1][0] - starts[1] == pytest.approx(trim.STEP_WAIT)
    assert all(b - a == pytest.approx(trim.MEASURE) for a, b in spans)
    assert stop == pytest.approx(spans[-1][1])
    assert all(spans[i][1] <= starts[i + 1] + 1e-15 for i in range(2))


def test_pwl_steps_in_order():
    starts, _, _ = trim.windows(3)
    text = trim.pwl(starts, [0.4, 0.6, 0.8])
    values = [float(x) for x in text[4:-1].split()]
    times, levels = values[0::2], values[1::2]
    assert times == sorted(times)
    assert levels[0] == 0.4 and levels[-1] == 0.8
    assert levels[1] == 0.4 and levels[2] == 0.6


def test_deck_drives_the_code_bits(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    text, spans = trim.deck("codes", [5, 2], [0.9], 1.8)
    lines = {line.split()[0]: line for line in text.splitlines() if line.startswith("Vb")}
    assert "PWL(0 1.8 " in lines["Vb2"] and lines["Vb2"].rstrip().endswith(" 0)")
    assert "PWL(0 0 " in lines["Vb1"] and lines["Vb1"].rstrip().endswith(" 1.8)")
    assert "PWL(0 1.8 " in lines["Vb0"] and lines["Vb0"].rstrip().endswith(" 0)")
    assert len(spans) == 2
