import pytest

from jacl import provenance

GOOD = """* cells
.subckt jacl_core VDD VSS ITAIL TP TN
XM1 TP TN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=120 l=0.3  $ gm/ID near 12
+ nf=24 ; lvt for headroom
.ends jacl_core
.subckt jacl_coil LP LN
L1 LP MID 1.35n
R1 MID LN 2.6
.ends jacl_coil
"""

ENVIRON = {"SIGNOFF_CORNER": "ss_cold", "SIGNOFF_PROCESS": "ss", "SIGNOFF_VDD": "1.62",
           "SIGNOFF_TEMP": "-40"}


def test_transistor_cells_pass():
    assert provenance.check_cells(GOOD, cells=("jacl_core", "jacl_coil")) == ["jacl_coil", "jacl_core"]


def test_ideal_source_in_a_block_fails():
    stand_in = GOOD.replace("XM1 TP TN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=120 l=0.3", "I1 TP VSS 2.5m")
    with pytest.raises(provenance.ProvenanceError, match="ideal element"):
        provenance.check_cells(stand_in, cells=("jacl_core",))


def test_missing_cell_fails():
    with pytest.raises(provenance.ProvenanceError, match="jacl_bias"):
        provenance.check_cells(GOOD, cells=("jacl_core", "jacl_bias"))


def test_unknown_subcircuit_fails():
    with pytest.raises(provenance.ProvenanceError, match="unknown"):
        provenance.check_cells(GOOD.replace("sky130_fd_pr__nfet_01v8_lvt", "ideal_switch"), cells=("jacl_core",))


def test_corner_must_be_loaded_and_set():
    deck = ".include /pdk/combined/corners/ss.spice\n.temp -40\n"
    provenance.check_deck_corner(deck, provenance.corner_from_environment(ENVIRON))
    with pytest.raises(provenance.ProvenanceError, match="corner"):
        provenance.check_deck_corner(deck.replace("ss.spice", "tt.spice"),
                                     provenance.corner_from_environment(ENVIRON))
    with pytest.raises(provenance.ProvenanceError, match="temperature"):
        provenance.check_deck_corner(deck.replace("-40", "27"), provenance.corner_from_environment(ENVIRON))
    with pytest.raises(provenance.ProvenanceError, match="unset"):
        provenance.corner_from_environment({"SIGNOFF_CORNER": "tt"})


def test_check_run_reads_the_folder(tmp_path):
    (tmp_path / "run.sp").write_text(".include x/corners/ss.spice\n.temp -40\n")
    (tmp_path / "cells.spice").write_text(GOOD)
    with pytest.raises(provenance.ProvenanceError, match="jacl_bias"):
        provenance.check_run(tmp_path, environ=ENVIRON)
    (tmp_path / "cells.spice").unlink()
    with pytest.raises(provenance.ProvenanceError, match="missing"):
        provenance.check_run(tmp_path, environ=ENVIRON)


def test_m_on_own_subcircuit_fails():
    text = GOOD + ".subckt jacl_bank TP TN\nXU1 TP TN jacl_core m=4\n.ends\n"
    with pytest.raises(provenance.ProvenanceError, match="m="):
        provenance.check_cells(text, cells=("jacl_bank",))


def test_check_run_for_one_block(tmp_path):
    (tmp_path / "run.sp").write_text(".include x/corners/ss.spice\n.temp -40\n")
    (tmp_path / "cells.spice").write_text(GOOD)
    assert provenance.check_run(tmp_path, environ=ENVIRON, cells=("jacl_core",), drawn=())["corner"] == "ss_cold"
    with pytest.raises(provenance.ProvenanceError, match="drawn"):
        provenance.check_run(tmp_path, environ=ENVIRON, cells=("jacl_core",))


EXTRACTED = """* jacl_core, extracted by the project
* jacl_core
.subckt jacl_core VDD VSS ITAIL TP TN
XM0_0 tp tn vss vss sky130_fd_pr__nfet_01v8_lvt w=140 l=0.3 nf=28
Cw0 TP TN 9.2e-14
.ends jacl_core
"""


def test_extracted_cell_may_hold_wiring_capacitors():
    assert provenance.check_cells(EXTRACTED, cells=("jacl_core",), drawn=("jacl_core",)) == ["jacl_core"]


def test_schematic_of_a_drawn_cell_fails():
    schematic = EXTRACTED.replace("* jacl_core, extracted by the project\n", "").replace("Cw0 TP TN 9.2e-14\n", "")
    with pytest.raises(provenance.ProvenanceError, match="drawn"):
        provenance.check_cells(schematic, cells=("jacl_core",), drawn=("jacl_core",))


def test_capacitor_in_a_schematic_cell_fails():
    schematic = EXTRACTED.replace("* jacl_core, extracted by the project\n", "")
    with pytest.raises(provenance.ProvenanceError, match="ideal element"):
        provenance.check_cells(schematic, cells=("jacl_core",))


def test_drawn_cells_come_from_the_configuration():
    assert "jacl_core" in provenance.drawn_cells()
