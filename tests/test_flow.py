import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "benches" / "flow.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def work_tree(folder, corner_report="flow_corner_slack.rpt", report="flow_report.json"):
    reports = folder / "reports" / flow.DESIGN
    logs = folder / "logs" / flow.DESIGN
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    shutil.copy(CASES / "flow_route_drc.rpt", reports / "5_route_drc.rpt")
    shutil.copy(CASES / corner_report, reports / "6_corner_slack.rpt")
    shutil.copy(CASES / "flow_route.json", logs / "5_2_route.json")
    shutil.copy(CASES / report, logs / "6_report.json")
    return folder


# KNOWN REPORTS
def test_drc_markers_are_counted():
    assert flow.count_drc(flow.read_text(CASES / "flow_route_drc.rpt")) == 3
    assert flow.count_drc("") == 0


def test_known_run_gives_its_figures(tmp_path):
    figures = flow.figures(work_tree(tmp_path))
    assert figures["violations"] == 7
    assert figures["drc_violations"] == 3
    assert figures["antenna_violations"] == 1
    assert figures["max_slew_violations"] == 2
    assert figures["hold_violations"] == 1
    assert figures["setup_slack_ns"] == pytest.approx(1.6847)
    assert figures["hold_slack_ns"] == pytest.approx(-0.0412)
    assert figures["setup_slack_fast_ns"] == pytest.approx(4.4041)


# WORST CORNER
@pytest.mark.parametrize("case", ["flow_corner_slack.rpt", "flow_corner_slack_swapped.rpt"])
def test_worst_corner_wins_in_either_order(case):
    slacks = flow.corner_slacks(flow.read_text(CASES / case))
    assert flow.worst(slacks, "setup") == pytest.approx(1.6847)
    assert flow.worst(slacks, "hold") == pytest.approx(-0.0412)


def test_corner_report_must_match_the_flow_metric(tmp_path):
    work = work_tree(tmp_path)
    (work / "reports" / flow.DESIGN / "6_corner_slack.rpt").write_text(
        flow.read_text(CASES / "flow_corner_slack.rpt").replace("1.6847", "3.3694"))
    with pytest.raises(flow.FlowError, match="setup slack"):
        flow.figures(work)


# MISSING OR GARBLED
@pytest.mark.parametrize("name", ["5_route_drc.rpt", "6_corner_slack.rpt"])
def test_missing_report_fails(tmp_path, name):
    work = work_tree(tmp_path)
    (work / "reports" / flow.DESIGN / name).unlink()
    with pytest.raises(flow.FlowError, match="cannot read"):
        flow.figures(work)


def test_missing_metrics_file_fails(tmp_path):
    work = work_tree(tmp_path)
    (work / "logs" / flow.DESIGN / "5_2_route.json").unlink()
    with pytest.raises(flow.FlowError, match="cannot read"):
        flow.figures(work)


@pytest.mark.parametrize("case", [
    "flow_corner_slack_garbled.rpt",
    "flow_corner_slack_short.rpt",
    "flow_corner_slack_untimed.rpt",
])
def test_bad_corner_report_fails(case):
    with pytest.raises(flow.FlowError):
        flow.corner_slacks(flow.read_text(CASES / case))


def test_unknown_corner_fails():
    text = flow.read_text(CASES / "flow_corner_slack.rpt") + "corner typical setup 9.0000\n"
    with pytest.raises(flow.FlowError, match="unknown corner"):
        flow.corner_slacks(text)


def test_garbled_metrics_fail(tmp_path):
    with pytest.raises(flow.FlowError, match="not JSON"):
        flow.figures(work_tree(tmp_path, report="flow_report_garbled.json"))


@pytest.mark.parametrize("value", [None, "0", -1, 1.5, True])
def test_count_must_be_a_whole_number(value):
    metrics = {} if value is None else {"count": value}
    with pytest.raises(flow.FlowError):
        flow.count_metric(metrics, "count")


def test_unexpected_drc_line_fails():
    with pytest.raises(flow.FlowError):
        flow.count_drc("Number of violations = 3\n")
