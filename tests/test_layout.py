import importlib.util
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("jacl_layout", ROOT / "layout" / "jacl_layout.py")
jacl_layout = importlib.util.module_from_spec(spec)
spec.loader.exec_module(jacl_layout)


def subckt_ports(name):
    for line in (ROOT / "circuit" / f"{name}.spice").read_text().splitlines():
        if line.lower().startswith(".subckt"):
            return set(line.split()[2:])
    raise ValueError(f"no .subckt in {name}")


@pytest.mark.parametrize("name", ["jacl_core", "jacl_varactor"])
def test_every_port_is_labelled_on_its_metal(tmp_path, name):
    jacl_layout.main(tmp_path)
    library = gdstk.read_gds(tmp_path / f"{name}.gds")
    cell = library.top_level()[0]
    assert cell.name == name
    labels = {label.text: label for label in cell.labels}
    assert set(labels) == subckt_ports(name)
    for label in labels.values():
        metal = [p for p in cell.polygons if p.layer == label.layer and p.datatype == 20]
        assert any(p.contain(label.origin) for p in metal), label.text


def test_cuts_stay_inside_their_box():
    cell = gdstk.Cell("cuts")
    left, bottom, right, top = jacl_layout.cuts(cell, jacl_layout.VIA2, 0.0, 0.0, 1.0, 1.3)
    assert 0.0 <= left and right <= 1.0 and 0.0 <= bottom and top <= 1.3
    assert len(cell.polygons) == 3 * 3


def test_finger_plan_puts_a_dummy_at_each_end():
    gates, diffs = jacl_layout.finger_plan([("TN", "TP"), ("TP", "TN")], "VSS")
    assert gates == [None, "TN", "TN", "TP", "TP", None]
    assert diffs == ["VSS", "VSS", "TP", "VSS", "TN", "VSS", "VSS"]


def test_every_varactor_unit_has_its_own_well():
    library = gdstk.Library("test", unit=1e-6, precision=1e-9)
    cell = jacl_layout.jacl_varactor(library)
    wells = [p for p in cell.polygons if (p.layer, p.datatype) == jacl_layout.NWELL]
    units = sum(units for tap, units, ratio, reason in jacl_layout.GENERATOR.PAIRS)
    assert len(wells) == 2 * units


def test_every_bank_port_is_labelled_on_its_metal(tmp_path):
    jacl_layout.main(tmp_path)
    cell = gdstk.read_gds(tmp_path / "jacl_bank.gds").top_level()[0]
    assert cell.name == "jacl_bank"
    pins = {(p.layer, p.datatype) for p in cell.polygons if p.datatype == 16}
    ports = {label.text: label for label in cell.labels if (label.layer, 16) in pins and "/" not in label.text}
    assert set(ports) == subckt_ports("jacl_bank")
    for label in ports.values():
        metal = [p for p in cell.polygons if p.layer == label.layer and p.datatype == 20]
        assert any(p.contain(label.origin) for p in metal), label.text


def test_bank_names_the_inner_nets_that_its_bench_probes():
    library = gdstk.Library("test", unit=1e-6, precision=1e-9)
    cell = jacl_layout.jacl_bank(library)
    inner = {label.text for label in cell.labels if "/" in label.text}
    units = ["xu0", "xu1a", "xu1b", "xu2a", "xu2b", "xu2c", "xu2d"]
    assert inner == {f"{unit}/{net}" for unit in units for net in ("sp", "sn", "gate")}


def test_bank_sizes_come_from_the_schematic():
    library = gdstk.Library("test", unit=1e-6, precision=1e-9)
    cell = jacl_layout.jacl_bank(library)
    sides = sorted({round(p.bounding_box()[1][0] - p.bounding_box()[0][0], 3)
                    for p in cell.polygons if (p.layer, p.datatype) == jacl_layout.CAPM})
    assert sides == sorted({jacl_layout.BANK["unit_side"], jacl_layout.BANK["centring_side"]})
