import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("trim", ROOT / "benches" / "trim.py")
trim = importlib.util.module_from_spec(spec)
spec.loader.exec_module(trim)


def test_windows_wait_for_the_start_then_each_code():
    starts, spans, stop = trim.windows(3)
    assert starts[0] == 0
    assert spans[0][0] == pytest.approx(trim.START_WAIT)
    assert spans[1][0] - starts[1] == pytest.approx(trim.CODE_WAIT)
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
    text, spans = trim.deck("codes", [5, 2], 0.9, 1.8)
    lines = {line.split()[0]: line for line in text.splitlines() if line.startswith("Vb")}
    assert "PWL(0 1.8 " in lines["Vb2"] and lines["Vb2"].rstrip().endswith(" 0)")
    assert "PWL(0 0 " in lines["Vb1"] and lines["Vb1"].rstrip().endswith(" 1.8)")
    assert "PWL(0 1.8 " in lines["Vb0"] and lines["Vb0"].rstrip().endswith(" 0)")
    assert len(spans) == 2


HEADER = """* ss
.include /kit/corners/ss.spice
.option seed=1
.temp -40
.param vdd=1.62
"""


def test_room_header_moves_temperature_and_supply_only(tmp_path, monkeypatch):
    source = tmp_path / "header.spice"
    source.write_text(HEADER)
    monkeypatch.setenv("SIGNOFF_HEADER", str(source))
    text = trim.room_header(tmp_path).read_text()
    assert ".temp 27\n" in text and ".temp -40" not in text
    assert ".param vdd=1.8\n" in text and "1.62" not in text
    assert "corners/ss.spice" in text and ".option seed=1" in text


def test_room_header_without_temperature_fails(tmp_path, monkeypatch):
    source = tmp_path / "header.spice"
    source.write_text(HEADER.replace(".temp -40\n", ""))
    monkeypatch.setenv("SIGNOFF_HEADER", str(source))
    with pytest.raises(trim.measure.MeasureError):
        trim.room_header(tmp_path)


def test_sweep_deck_measures_every_varactor_gate(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    text, _ = trim.deck("sweep", [4], 1.45, 1.8, oxide=True)
    assert "Vctrl vctrl_drive 0 1.45\n" in text
    assert trim.measure.tran_step(text) == pytest.approx(trim.STEP)
    for side in "pn":
        for pair in (1, 2, 3):
            assert f"v(xdut.xvar.g{side}{pair}) - v(xdut.vb{pair})" in text
    assert "oxide.txt" in text


def falling_band(start=2.60e9, step=40e6):
    return {code: start - step * code for code in trim.CODES}


@pytest.mark.parametrize("target, nearest", [(2.442e9, 4), (2.59e9, 0), (2.33e9, 7), (2.47e9, 3)])
def test_code_search_stops_at_the_nearest_code(target, nearest):
    band = falling_band()
    asked = []

    def measure_codes(codes):
        asked.append(list(codes))
        return [band[code] for code in codes]

    found = trim.search_codes(measure_codes, target)
    best = min(found, key=lambda code: abs(found[code] - target))
    assert best == nearest
    assert asked[0] == trim.FIRST_CODES
    assert all(found[code] == band[code] for code in found)
    assert all(neighbour in found for neighbour in (nearest - 1, nearest + 1) if neighbour in trim.CODES)
    assert len(found) <= 4 or target in (2.59e9, 2.33e9)


def test_code_search_on_a_rising_band_still_finds_the_nearest_code():
    band = {code: 2.30e9 + 40e6 * code for code in trim.CODES}
    found = trim.search_codes(lambda codes: [band[code] for code in codes], 2.55e9)
    assert min(found, key=lambda code: abs(found[code] - 2.55e9)) == 6
