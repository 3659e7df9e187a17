import importlib.util
from pathlib import Path

import pytest

from jacl.netlist import NetlistError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
spec = importlib.util.spec_from_file_location("merge_fingers", ROOT / "tools" / "merge_fingers.py")
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)

SCHEMATIC = (CASES / "merge_schematic.spice").read_text()
EXTRACTED = (CASES / "merge_extracted.spice").read_text()


def devices(text):
    return [line.split() for line in text.splitlines() if line.split()[:1] in (["xa"], ["xb1"], ["xb2"])]


def test_fingers_fold_into_the_schematic_instances():
    merged = merge_fingers.merge(EXTRACTED, SCHEMATIC, "pair")
    found = devices(merged)
    nmos = [words for words in found if "nfet" in words[5]]
    pmos = [words for words in found if "pfet" in words[5]]
    assert len(nmos) == 1 and len(pmos) == 2
    assert nmos[0][0] == "xa" and sorted(words[0] for words in pmos) == ["xb1", "xb2"]
    assert "w=20" in nmos[0] and "nf=4" in nmos[0] and "l=0.3" in nmos[0]
    assert "ad=2.9" in nmos[0] and "as=1.45" in nmos[0] and "pd=21.16" in nmos[0]
    assert all("w=10" in words and "nf=2" in words for words in pmos)
    assert all("ad=1" in words for words in pmos)


def test_capacitors_and_dummies_are_kept():
    merged = merge_fingers.merge(EXTRACTED, SCHEMATIC, "pair")
    assert "C0 TP TN 9.2e-14" in merged and "C1 TP VSS 4.1e-14" in merged
    assert "X8 VSS VSS VSS VSS" in merged
    assert merged.index(".subckt") < merged.index("xa ") < merged.index(".ends")


def test_a_missing_finger_fails():
    short = EXTRACTED.replace("X7 tail TP tail tail sky130_fd_pr__pfet_01v8 ad=0.5 pd=2.5 as=0.5 ps=2.5 w=5 l=0.5\n", "")
    with pytest.raises(merge_fingers.MergeError, match="extracted against"):
        merge_fingers.merge(short, SCHEMATIC, "pair")


def test_a_device_with_no_fingers_fails():
    cut = "\n".join(line for line in EXTRACTED.splitlines() if "nfet_01v8_lvt" not in line
                    or line.startswith("X8"))
    with pytest.raises(merge_fingers.MergeError, match="no extracted fingers"):
        merge_fingers.merge(cut, SCHEMATIC, "pair")


def test_wrong_cell_and_garbled_number_fail():
    with pytest.raises(merge_fingers.MergeError, match="no MOS instance"):
        merge_fingers.merge(EXTRACTED, SCHEMATIC, "other")
    with pytest.raises(NetlistError, match="not a number"):
        merge_fingers.merge(EXTRACTED.replace("w=5 l=0.3", "w=five l=0.3", 1), SCHEMATIC, "pair")


def test_missing_extraction_fails(tmp_path):
    with pytest.raises(merge_fingers.MergeError, match="missing"):
        merge_fingers.main_for(["pair"], tmp_path, tmp_path / "out")


def test_subcircuits_are_flattened_with_their_parameters():
    schematic = "\n".join([
        ".subckt top A B G VSS",
        "XU1 A B G VSS unit fingers=2",
        "XU2 A B G VSS unit",
        ".ends top",
        ".subckt unit P N G VSS fingers=3",
        "XMS P G MID VSS sky130_fd_pr__nfet_01v8 w={5*fingers} l=0.15 nf={fingers}",
        "XR MID N VSS sky130_fd_pr__res_high_po w=0.35 l=10",
        ".ends unit",
    ])
    finger = " VSS sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.3 as=0.7 ps=5.3 w=5 l=0.15\n"
    extracted = (".subckt top A B G VSS\n" + "".join(f"X{n} A G xu1_mid{finger}" for n in range(2))
                 + "".join(f"X{n} xu2_mid G A{finger}" for n in range(2, 5)) + ".ends top\n")
    merged = merge_fingers.merge(extracted, schematic, "top")
    found = {line.split()[0]: line.split() for line in merged.splitlines() if "_xms " in line}
    assert set(found) == {"xu1_xms", "xu2_xms"}
    assert "w=10" in found["xu1_xms"] and "nf=2" in found["xu1_xms"]
    assert "w=15" in found["xu2_xms"] and "nf=3" in found["xu2_xms"]
