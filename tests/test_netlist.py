import pytest

from jacl import netlist


def test_numbers_with_their_scale():
    assert netlist.number("1.5k") == pytest.approx(1.5e3)
    assert netlist.number("2meg") == pytest.approx(2e6)
    assert netlist.number("2MEG") == pytest.approx(2e6)
    assert netlist.number("3m") == pytest.approx(3e-3)
    assert netlist.number("20fF") == pytest.approx(20e-15)
    assert netlist.number("4mil") == pytest.approx(101.6e-6)
    assert netlist.number("-1e-3") == pytest.approx(-1e-3)
    assert netlist.number("7") == 7


def test_garbled_numbers_fail():
    for text in ("five", "1.2.3k", "", "k1"):
        with pytest.raises(netlist.NetlistError, match="not a number"):
            netlist.number(text)


TEXT = """* title
.subckt pair A B w=2
* a comment between a line and its continuation
X1 A B C
* inside
+ sky130_fd_pr__nfet_01v8 w={w} l=0.15 $ inline
R1 A B 1k ; cut
.ends pair
.subckt other Z
C1 Z 0 1f
.ends
"""


def test_continuations_join_across_comments():
    lines = netlist.logical_lines(TEXT)
    assert "X1 A B C sky130_fd_pr__nfet_01v8 w={w} l=0.15" in lines
    assert "R1 A B 1k" in lines
    assert not any(line.startswith("*") for line in lines)
    kept = netlist.logical_lines(TEXT, keep_comments=True)
    assert "* inside" in kept
    assert "X1 A B C sky130_fd_pr__nfet_01v8 w={w} l=0.15" in kept


def test_subcircuits_with_ports_and_defaults():
    cells = netlist.subcircuits(TEXT)
    assert sorted(cells) == ["other", "pair"]
    ports, defaults, body = cells["pair"]
    assert ports == ["a", "b"]
    assert defaults == {"w": "2"}
    assert len(body) == 2
    assert cells["other"][2] == ["C1 Z 0 1f"]


# INCLUDES AND CO-SIMULATION
def test_inline_expands_only_the_given_roots(tmp_path):
    top = tmp_path / "circuit"
    top.mkdir()
    (top / "leaf.spice").write_text("R1 a b 1k\n")
    (top / "top.spice").write_text(".include leaf.spice\nC1 a 0 1p\n")
    deck = f"title\n.include {top}/top.spice\n.include /elsewhere/models.lib\n"
    text = netlist.inline(deck, tmp_path, [top])
    assert "R1 a b 1k" in text and "C1 a 0 1p" in text
    assert ".include /elsewhere/models.lib" in text
    (top / "leaf.spice").unlink()
    with pytest.raises(netlist.NetlistError, match="missing"):
        netlist.inline(deck, tmp_path, [top])


def test_cosim_paths_are_linked_in_lower_case(tmp_path):
    target = tmp_path / "Build" / "Counter.vvp"
    target.parent.mkdir()
    target.write_text("vvp")
    folder = tmp_path / "run"
    folder.mkdir()
    deck = f'.model logic d_cosim simulation="ivlng" sim_args=["{target}"] delay=10p\n'
    text = netlist.link_cosim(deck, folder)
    assert 'sim_args=["./cosim0.vvp"]' in text
    assert (folder / "cosim0.vvp").resolve() == target.resolve()
    with pytest.raises(netlist.NetlistError, match="missing"):
        netlist.link_cosim(deck.replace("Counter", "Other"), folder)
