import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("datasheet_table", ROOT / "tools" / "datasheet_table.py")
datasheet_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet_table)

CONFIG = """
[[spec]]
name = "power"
figure = "normal.power_mw"
max = 16
unit = "mW"

[[spec]]
name = "oxide_fast_hot"
figure = "trim.oxide_max_v"
max = 1.98
unit = "V"
"""

VALUES = """row,where,value
power,tt,12.49
power,ss_cold,9.1
oxide_fast_hot,ff_cold temp=125.0,1.9605
"""


@pytest.fixture
def run(tmp_path):
    (tmp_path / "jacl.toml").write_text(CONFIG)
    (tmp_path / "values.csv").write_text(VALUES)
    return tmp_path


def test_markdown_rows_keep_each_corner_and_condition(run):
    text = datasheet_table.markdown(run / "jacl.toml", run / "values.csv")
    lines = text.splitlines()
    assert lines[2] == "| power (mW) | extracted | 12.49 | 9.1 |  |  | at most 16 |"
    assert lines[3] == "| oxide_fast_hot (V) | extracted |  |  |  | 1.9605 (temp=125.0) | at most 1.98 |"


def test_pending_rows_are_marked(run, monkeypatch):
    listed = run / "pending"
    listed.write_text("jacl:spec:power   still above its limit\nbias_outputs   a block target\n")
    monkeypatch.setattr(datasheet_table, "PENDING", listed)
    lines = datasheet_table.markdown(run / "jacl.toml", run / "values.csv").splitlines()
    assert lines[2].endswith("| at most 16 (pending) |")
    assert lines[3].endswith("| at most 1.98 |")


def test_readme_results_are_replaced_between_the_markers(run):
    readme = run / "README.md"
    readme.write_text(f"intro\n{datasheet_table.README_START}\nold table\n{datasheet_table.README_END}\nrest\n")
    text = datasheet_table.replace_results(readme, "new table\n")
    assert "old table" not in text
    assert text.startswith("intro\n") and text.endswith(f"new table\n{datasheet_table.README_END}\nrest\n")


def test_readme_without_markers_fails(run):
    readme = run / "README.md"
    readme.write_text("no table here\n")
    with pytest.raises(SystemExit):
        datasheet_table.replace_results(readme, "new table\n")


def test_garbled_values_fail(run):
    (run / "values.csv").write_text("name,value\npower,12\n")
    with pytest.raises(SystemExit):
        datasheet_table.markdown(run / "jacl.toml", run / "values.csv")


def model_log(folder, corner, shift):
    where = folder / "model" / corner
    where.mkdir(parents=True)
    figures = []
    for index, level in enumerate(datasheet_table.LEVELS):
        for _, pattern in datasheet_table.TERMS:
            figures.append(f"{pattern.format(level)}={-120 + shift + index:.2f}")
    (where / "command.log").write_text(f"model {corner}: " + ", ".join(figures) + "\n")


def test_phase_noise_terms_keep_levels_in_order_at_each_corner(tmp_path):
    for number, corner in enumerate(datasheet_table.CORNERS):
        model_log(tmp_path, corner, number)
    table = dict(datasheet_table.phase_noise_terms(tmp_path))
    assert table["tail"] == ["-120.0, -119.0, -118.0", "-119.0, -118.0, -117.0",
                             "-118.0, -117.0, -116.0", "-117.0, -116.0, -115.0"]


def test_phase_noise_terms_without_a_term_fail(tmp_path):
    for corner in datasheet_table.CORNERS:
        model_log(tmp_path, corner, 0)
    log = tmp_path / "model" / "ss_hot" / "command.log"
    log.write_text(log.read_text().replace("pn_tail_900mv_dbc", "pn_other_900mv_dbc"))
    with pytest.raises(SystemExit, match="pn_tail_900mv_dbc"):
        datasheet_table.phase_noise_terms(tmp_path)


def test_further_figures_read_deck_and_post_logs(tmp_path):
    where = tmp_path / "core" / "tt"
    where.mkdir(parents=True)
    (where / "run.log").write_text("tail_ma = 4.21\nloop_gain = 3.13\n")
    table = dict(datasheet_table.further(tmp_path))
    assert table["tail current (mA) and loop gain"] == ["4.21, 3.13", "", "", ""]
    assert table["power, test mode off (mW)"] == ["", "", "", ""]
