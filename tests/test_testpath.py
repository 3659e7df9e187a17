import importlib.util
import shutil
from pathlib import Path

import numpy as np
import pytest

from jacl import measure

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
spec = importlib.util.spec_from_file_location("testpath_post", ROOT / "benches" / "testpath_post.py")
testpath = importlib.util.module_from_spec(spec)
spec.loader.exec_module(testpath)

VDD = 1.8
PERIOD = 1e-9
STEP = 10e-12
COUNT = 156                # 0000 0000 1001 1100, read LSB first it would be 14592


def square(time, period, delay, edge=20e-12):
    """0 to VDD clock with linear edges, rising at delay + k period."""
    phase = np.mod(time - delay, period)
    high = np.clip(phase / edge, 0, 1) - np.clip((phase - period / 2) / edge, 0, 1)
    return VDD * np.where(time < delay, 0.0, high)


def frame_waves(time, count, start_cycle, bits=16, delay=50e-12):
    """DONE high for bits reference cycles from the rising edge start_cycle, SDO giving count MSB
    first, each output moving delay after a rising reference edge."""
    clock = square(time, PERIOD, 0.5e-9)
    start = 0.5e-9 + start_cycle * PERIOD + delay
    frame = VDD * ((time >= start) & (time < start + bits * PERIOD))
    serial = np.zeros_like(time)
    for index in range(bits):
        if count >> (bits - 1 - index) & 1:
            serial[(time >= start + index * PERIOD) & (time < start + (index + 1) * PERIOD)] = VDD
    return clock, serial, frame


def tank_wave(time, freq):
    return 0.8 * np.sin(2 * np.pi * freq * time + 0.4)


# FRAME
def test_frame_reads_its_count_msb_first():
    time = np.arange(0, 40e-9, STEP)
    clock, serial, frame = frame_waves(time, COUNT, 10)
    count, done = testpath.read_frame(time, serial, frame, clock, VDD)
    assert count == COUNT
    assert done == pytest.approx(10.55e-9, abs=STEP)


def test_frame_of_15_cycles_fails():
    time = np.arange(0, 40e-9, STEP)
    clock, serial, frame = frame_waves(time, COUNT, 10, bits=15)
    with pytest.raises(measure.MeasureError, match="15 reference cycles"):
        testpath.read_frame(time, serial, frame, clock, VDD)


def test_missing_frame_fails():
    time = np.arange(0, 40e-9, STEP)
    clock, serial, frame = frame_waves(time, COUNT, 10)
    with pytest.raises(measure.MeasureError, match="DONE rose 0"):
        testpath.read_frame(time, serial, np.zeros_like(frame), clock, VDD)


def test_serial_between_rails_fails():
    time = np.arange(0, 40e-9, STEP)
    clock, serial, frame = frame_waves(time, COUNT, 10)
    with pytest.raises(measure.MeasureError, match="between the rails"):
        testpath.read_frame(time, np.full_like(serial, 0.5 * VDD), frame, clock, VDD)


# EXPECTED COUNT
@pytest.mark.parametrize("freq", [2.434e9, 1.217e9])
def test_expected_count_of_known_tank(freq):
    time = np.arange(0, 1.1e-6, STEP)
    clock = square(time, PERIOD, 0.5e-9)
    expected, tank_hz, period = testpath.expected_count(time, tank_wave(time, freq), clock, VDD, 1.08e-6)
    assert tank_hz == pytest.approx(freq, rel=1e-5)
    assert period == pytest.approx(PERIOD, rel=1e-6)
    assert expected == pytest.approx(freq / 16 * 1024 * PERIOD, rel=1e-5)


def test_gate_longer_than_run_fails():
    time = np.arange(0, 0.9e-6, STEP)
    clock = square(time, PERIOD, 0.5e-9)
    with pytest.raises(measure.MeasureError, match="reference edges"):
        testpath.expected_count(time, tank_wave(time, 2.434e9), clock, VDD, 0.89e-6)


# WHOLE RUN
def write_run(folder, count, freq, stop=1.12e-6):
    """A run folder with the waves of one frame, the deck's model line and the counter's simulation."""
    time = np.arange(0, stop, STEP)
    clock, serial, frame = frame_waves(time, count, 1085)
    columns = np.column_stack([time, tank_wave(time, freq), time, clock, time, serial, time, frame])
    np.savetxt(folder / "testpath.txt", columns, fmt="%.9e")
    (folder / "run.sp").write_text(
        '.model jacl_counter_logic d_cosim simulation="ivlng" sim_args=["./cosim1"] delay=10p\n')
    shutil.copy(CASES / "testpath_counter.vvp", folder / "cosim1")


def test_run_gives_count_error(tmp_path):
    write_run(tmp_path, 150, 2.434e9)
    figures = testpath.measure_run(tmp_path, VDD)
    assert figures["count"] == 150
    assert figures["expected_count"] == pytest.approx(155.776, abs=0.01)
    assert figures["count_error"] == pytest.approx(5.776, abs=0.01)


def test_run_with_rtl_counter_fails(tmp_path):
    write_run(tmp_path, 156, 2.434e9)
    text = (tmp_path / "cosim1").read_text()
    (tmp_path / "cosim1").write_text("\n".join(line for line in text.splitlines() if "sky130_fd_sc_hd__" not in line))
    with pytest.raises(measure.MeasureError, match="ran as RTL"):
        testpath.measure_run(tmp_path, VDD)


def test_run_without_waves_fails(tmp_path):
    write_run(tmp_path, 156, 2.434e9)
    (tmp_path / "testpath.txt").unlink()
    with pytest.raises(measure.MeasureError, match="missing"):
        testpath.measure_run(tmp_path, VDD)


def test_truncated_waves_fail(tmp_path):
    write_run(tmp_path, 156, 2.434e9)
    lines = (tmp_path / "testpath.txt").read_text().splitlines()
    (tmp_path / "testpath.txt").write_text("\n".join(lines[:len(lines) // 2]) + "\n")
    with pytest.raises(measure.MeasureError):
        testpath.measure_run(tmp_path, VDD)
