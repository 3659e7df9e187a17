import os
import re
import tomllib
from pathlib import Path

from jacl import netlist

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "jacl.toml"

LEAF_CELLS = ("jacl_bias", "jacl_core", "jacl_varactor", "jacl_ladder", "jacl_bank",
              "jacl_buffer", "jacl_prescaler", "jacl_coil")
IDEAL_ALLOWED = {"jacl_coil"}      # the PDK has no inductor model
IDEAL_ELEMENTS = "RCLVIEFGHBKSWAT"
PARASITIC = "C"                    # wiring capacitance of an extracted cell


class ProvenanceError(RuntimeError):
    pass


def corner_from_environment(environ=os.environ):
    names = ("SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP")
    missing = [name for name in names if not environ.get(name)]
    if missing:
        raise ProvenanceError(f"not run by signoff at a corner: {', '.join(missing)} unset")
    return {name[8:].lower(): environ[name] for name in names}


def subcircuits(text):
    """{name: body lines split into words} of every subcircuit."""
    return {name: [line.split() for line in body]
            for name, (_, _, body) in netlist.subcircuits(text).items()}


def drawn_cells(config=CONFIG):
    """Cells that the sign-off configuration simulates from their layout."""
    data = tomllib.loads(Path(config).read_text())
    return tuple(sorted(cell["name"] for cell in data.get("cell", []) if cell.get("layout")))


def extracted_cells(text):
    """Cells that the netlist marks as extracted."""
    return {match.group(1).lower()
            for match in re.finditer(r"^\*\s*(\S+), extracted by ", text, re.MULTILINE)}


def check_cells(text, cells=LEAF_CELLS, drawn=()):
    """Every leaf is defined, holds only kit devices or our own subcircuits, and every drawn
    leaf is its extraction, whose wiring capacitors are the only ideal elements allowed."""
    bodies = subcircuits(text)
    extracted = extracted_cells(text)
    for cell in cells:
        if cell not in bodies:
            raise ProvenanceError(f"cell {cell} is not in the netlist")
        if not bodies[cell]:
            raise ProvenanceError(f"cell {cell} is empty")
        if cell in drawn and cell not in extracted:
            raise ProvenanceError(f"cell {cell} is drawn but the netlist holds its schematic")
    for name, body in bodies.items():
        if name in IDEAL_ALLOWED:
            continue
        devices = 0
        for words in body:
            element = words[0][0].upper()
            if element == PARASITIC and name in extracted:
                continue
            if element in IDEAL_ELEMENTS:
                raise ProvenanceError(f"{name} holds an ideal element: {' '.join(words)[:80]}")
            if element == "M":
                raise ProvenanceError(f"{name} uses a bare MOS model line: {' '.join(words)[:80]}")
            if element != "X":
                continue
            target = next((w for w in reversed(words) if "=" not in w), "").lower()
            if not (target.startswith("sky130_fd_pr__") or target in bodies):
                raise ProvenanceError(f"{name} calls unknown subcircuit {target}")
            if target in bodies and any(w.lower().startswith("m=") for w in words):
                raise ProvenanceError(f"{name} puts m= on our own subcircuit {target}")
            devices += 1
        if devices == 0:
            raise ProvenanceError(f"{name} has no devices")
    return sorted(bodies)


def check_deck_corner(text, corner):
    process = corner["process"]
    if not re.search(rf"corners/{re.escape(process)}\.spice", text):
        raise ProvenanceError(f"the deck does not load the {process} corner")
    temps = re.findall(r"^\s*\.temp\s+(\S+)", text, re.MULTILINE | re.IGNORECASE)
    if not temps or float(temps[-1]) != float(corner["temp"]):
        raise ProvenanceError(f"the deck temperature {temps} is not {corner['temp']} C")


def check_run(directory=None, environ=os.environ, deck="run.sp", cells=LEAF_CELLS, drawn=None):
    """Raise unless the run in directory is at its corner, on every block's transistors."""
    directory = Path(directory or environ.get("SIGNOFF_DIR", ""))
    corner = corner_from_environment(environ)
    header = directory / deck
    if not header.exists():
        header = Path(environ.get("SIGNOFF_HEADER", ""))
    netlist = directory / "cells.spice"
    if not netlist.exists():
        netlist = Path(environ.get("SIGNOFF_NETLIST", ""))
    for path in (header, netlist):
        if not path.is_file():
            raise ProvenanceError(f"{path} is missing")
    check_deck_corner(header.read_text(), corner)
    check_cells(netlist.read_text(), cells, drawn_cells() if drawn is None else drawn)
    return corner
