#!/usr/bin/env python3
import importlib.util
import math
import sys
from pathlib import Path

import gdstk

GRID = 0.005
ROOT = Path(__file__).resolve().parent.parent

# LAYERS
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
POLYRES = (66, 13)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
NPC = (95, 20)
NSDM = (93, 44)
PSDM = (94, 20)
LVTN = (125, 44)
RPM = (86, 20)
CAPM = (89, 44)
BOUNDARY = (235, 4)

CUTS = {LICON: (0.17, 0.17), MCON: (0.17, 0.19), VIA1: (0.15, 0.17), VIA2: (0.20, 0.20), VIA3: (0.20, 0.20)}

# DIMENSIONS
SD = 0.29           # contacted source or drain between two gates
RING = 0.41         # guard ring tap width
RING_GAP = 0.8      # diffusion to guard ring tap
ENCLOSE = 0.085     # metal around a via, on every side


def snap(value):
    return round(value / GRID) * GRID


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=layer[0], datatype=layer[1]))


def cuts(cell, layer, x0, y0, x1, y1):
    """Centred array of cuts inside the box; returns the extent of the array."""
    size, space = CUTS[layer]
    x0, x1, y0, y1 = min(x0, x1), max(x0, x1), min(y0, y1), max(y0, y1)
    if x1 - x0 < size - 1e-6 or y1 - y0 < size - 1e-6:
        raise ValueError(f"no room for {layer} in ({x0:.3f}, {y0:.3f}, {x1:.3f}, {y1:.3f})")
    nx = int((x1 - x0 - size) / (size + space) + 1e-6) + 1
    ny = int((y1 - y0 - size) / (size + space) + 1e-6) + 1
    left = snap((x0 + x1 - nx * size - (nx - 1) * space) / 2)
    bottom = snap((y0 + y1 - ny * size - (ny - 1) * space) / 2)
    for i in range(nx):
        for j in range(ny):
            x, y = left + i * (size + space), bottom + j * (size + space)
            box(cell, layer, x, y, x + size, y + size)
    return left, bottom, left + nx * size + (nx - 1) * space, bottom + ny * size + (ny - 1) * space


def via_stack(cell, x0, y0, x1, y1, bottom, top):
    """Vias from metal bottom up to metal top over the box, with the metals in between."""
    metals = [MET1, MET2, MET3, MET4]
    vias = [VIA1, VIA2, VIA3]
    for level in range(metals.index(bottom), metals.index(top)):
        box(cell, metals[level], x0, y0, x1, y1)
        box(cell, metals[level + 1], x0, y0, x1, y1)
        cuts(cell, vias[level], x0 + ENCLOSE, y0 + ENCLOSE, x1 - ENCLOSE, y1 - ENCLOSE)


def label(cell, layer, text, x0, y0, x1, y1):
    """Port label with its pin shape, on metal drawn beneath."""
    box(cell, layer, x0, y0, x1, y1)
    box(cell, (layer[0], 16), x0, y0, x1, y1)
    cell.add(gdstk.Label(text, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)), layer=layer[0], texttype=5))


# GUARD RINGS

def guard_ring(cell, x0, y0, x1, y1, implant):
    """Tap ring with first metal all round, outer edge on the box."""
    sides = [(x0, y0, x1, y0 + RING), (x0, y1 - RING, x1, y1), (x0, y0, x0 + RING, y1), (x1 - RING, y0, x1, y1)]
    for number, (a, b, c, d) in enumerate(sides):
        for layer in (TAP, LI, MET1):
            box(cell, layer, a, b, c, d)
        box(cell, implant, a - 0.125, b - 0.125, c + 0.125, d + 0.125)
        if number < 2:
            cuts(cell, LICON, a + 0.12, b + 0.12, c - 0.12, d - 0.12)
            cuts(cell, MCON, a + 0.12, b + 0.12, c - 0.12, d - 0.12)
        else:
            cuts(cell, LICON, a + 0.12, b + RING + 0.2, c - 0.12, d - RING - 0.2)
            cuts(cell, MCON, a + 0.12, b + RING + 0.2, c - 0.12, d - RING - 0.2)


def tap_strip(cell, x0, x1, y, implant):
    """Tap across a ring from side to side, with its bottom edge at y."""
    for layer in (TAP, LI, MET1):
        box(cell, layer, x0, y, x1, y + RING)
    box(cell, implant, x0 - 0.125, y - 0.125, x1 + 0.125, y + RING + 0.125)
    cuts(cell, LICON, x0 + RING + 0.2, y + 0.12, x1 - RING - 0.2, y + RING - 0.12)
    cuts(cell, MCON, x0 + RING + 0.2, y + 0.12, x1 - RING - 0.2, y + RING - 0.12)


def ring_tie(cell, x, y0, y1):
    """Via from a second-metal rail down to a ring side centred on x."""
    cuts(cell, VIA1, x - 0.075, y0 + ENCLOSE, x + 0.075, y1 - ENCLOSE)


# TRANSISTOR ROWS

def finger_plan(units, source):
    """Gate and diffusion nets for units of two fingers (S G D G S) with a dummy finger at each end."""
    gates, diffs = [None], [source, source]
    for gate, drain in units:
        gates += [gate, gate]
        diffs += [drain, source]
    gates.append(None)
    diffs.append(source)
    return gates, diffs


def mos_row(cell, x0, y0, kind, lvt, w, l, gates, diffs, rails, gate_rails, side=1, far_rails=(), sd=SD):
    """One row of fingers from x0, diffusion from y0 to y0 + w, gate contacts on the side given.

    Rails are (net, v0, v1, x0, x1) in second metal over the diffusion, v measured from the
    diffusion edge away from the gate contacts. Gate rails are (net, d0, d1, x0, x1), d
    measured outward from the diffusion edge at the gate contacts. Far rails, if any, are
    the same beyond the other edge, and give every gate but the dummies a contact at both ends.
    An x of None spans the row. A gate net of None is a dummy, tied to the outer diffusion
    next to it. A wider sd keeps the gate heads of short fingers apart.
    """
    pitch = l + sd
    count = len(gates)
    right = x0 + count * pitch + sd
    columns = [x0 + sd / 2 + i * pitch for i in range(count + 1)]
    centres = [x0 + sd + l / 2 + j * pitch for j in range(count)]

    def local(a, b, c, d):
        return (a, y0 + b, c, y0 + d) if side > 0 else (a, y0 + w - b, c, y0 + w - d)

    def put(layer, a, b, c, d):
        box(cell, layer, *local(a, b, c, d))

    def put_cuts(layer, a, b, c, d):
        left, low, rgt, high = cuts(cell, layer, *local(a, b, c, d))
        return (low - y0, high - y0) if side > 0 else (w - (high - y0), w - (low - y0))

    def span(x_from, x_to):
        return (x0 - 0.3 if x_from is None else x_from, right + 0.3 if x_to is None else x_to)

    # gate contacts, further from p diffusion (licon.9 + psdm.5a), with two cuts each
    gap = 0.19 if kind == "n" else 0.235
    head = max(l / 2, 0.165)
    edges = [(w, 1, gate_rails)] + ([(0, -1, far_rails)] if far_rails else [])

    def out(edge, sense, d0, d1):
        return edge + sense * d0, edge + sense * d1

    # DIFFUSION AND IMPLANTS
    put(DIFF, x0, 0, right, w)
    put(NSDM if kind == "n" else PSDM, x0 - 0.125, -0.125, right + 0.125, w + 0.125)
    if lvt:
        put(LVTN, centres[0] - l / 2 - 0.18, -0.18, centres[-1] + l / 2 + 0.18, w + 0.18)
    for edge, sense, _ in edges:
        low, high = out(edge, sense, gap - 0.1, gap + 0.63)
        put(NPC, centres[0] - head - 0.1, low, centres[-1] + head + 0.1, high)

    # RAILS
    for net, v0, v1, a, b in rails:
        low, high = span(a, b)
        put(MET2, low, v0, high, v1)
    for edge, sense, edge_rails in edges:
        for net, d0, d1, a, b in edge_rails:
            low, high = span(a, b)
            put(MET2, low, edge + sense * d0, high, edge + sense * d1)

    # SOURCE AND DRAIN CONTACTS
    for x, net in zip(columns, diffs):
        low, high = put_cuts(LICON, x - 0.085, 0.12, x + 0.085, w - 0.12)
        put(LI, x - 0.085, low - 0.08, x + 0.085, high + 0.08)
        low, high = put_cuts(MCON, x - 0.085, low - 0.05, x + 0.085, high + 0.05)
        put(MET1, x - 0.13, low - 0.06, x + 0.13, high + 0.06)
        for rail, v0, v1, a, b in rails:
            if rail == net and span(a, b)[0] <= x - 0.2 and x + 0.2 <= span(a, b)[1]:
                put_cuts(VIA1, x - 0.075, v0 + ENCLOSE, x + 0.075, v1 - ENCLOSE)

    # GATES
    for j, (x, net) in enumerate(zip(centres, gates)):
        contacted = edges if net is not None else edges[:1]
        bottom = -(gap - 0.08) if len(contacted) > 1 else -0.13
        put(POLY, x - l / 2, bottom, x + l / 2, w + gap - 0.08)
        for edge, sense, _ in contacted:
            low, high = out(edge, sense, gap - 0.08, gap + 0.59)
            put(POLY, x - head, low, x + head, high)
            for step in (0, 0.34):
                low, high = out(edge, sense, gap + step, gap + step + 0.17)
                put(LICON, x - 0.085, low, x + 0.085, high)
            for step in (0, 0.36):
                low, high = out(edge, sense, gap + step, gap + step + 0.17)
                put(MCON, x - 0.085, low, x + 0.085, high)
            low, high = out(edge, sense, gap, gap + 0.53)
            put(LI, x - 0.175, low, x + 0.175, high)
        if net is None:
            outer = columns[0] if j == 0 else columns[-1]
            put(MET1, min(outer, x) - 0.13, w + gap - 0.06, max(outer, x) + 0.13, w + gap + 0.59)
            put(MET1, outer - 0.13, w - 0.3, outer + 0.13, w + gap + 0.59)
            continue
        for edge, sense, edge_rails in contacted:
            for rail, d0, d1, a, b in edge_rails:
                if rail == net and span(a, b)[0] <= x - 0.2 and x + 0.2 <= span(a, b)[1]:
                    low, high = out(edge, sense, gap - 0.06, d1)
                    put(MET1, x - 0.13, low, x + 0.13, high)
                    low, high = out(edge, sense, d0 + ENCLOSE, d1 - ENCLOSE)
                    put_cuts(VIA1, x - 0.075, low, x + 0.075, high)
                    break
            else:
                raise ValueError(f"gate {j} on {net} has no rail")

    return {"left": x0, "right": right, "columns": columns, "centres": centres, "pitch": pitch}


def row_length(count, l, sd=SD):
    return count * (l + sd) + sd


# CORE

# finger width and length of each row
NMOS_W, NMOS_L = 5.0, 0.15
PMOS_W, PMOS_L = 5.0, 0.35
TAIL_W, TAIL_L = 5.0, 0.25
NMOS_SD = 0.39       # gate heads of two nets 0.21 um apart at L = 0.15 um
GATE_SLOTS = ((0.6, 1.1), (1.4, 1.9))   # gate rails, out from the diffusion edge
STRAPS = ("TP", "TN", "TN", "TP") * 3
STRAP_W = 1.0


def cross_pair(cell, x0, y0):
    """NMOS and PMOS cross-coupled pairs, common centroid, with the gate channel between them."""
    nmos_units = [("TN", "TP"), ("TP", "TN"), ("TP", "TN"), ("TN", "TP")] * 7
    pmos_units = [("TN", "TP"), ("TP", "TN"), ("TP", "TN"), ("TN", "TP")] * 8
    nmos_gates, nmos_diffs = finger_plan(nmos_units, "VSS")
    pmos_gates, pmos_diffs = finger_plan(pmos_units, "TAIL")
    nmos_len = row_length(len(nmos_gates), NMOS_L, NMOS_SD)
    pmos_len = row_length(len(pmos_gates), PMOS_L)

    # VERTICAL PLAN
    nmos_y = y0 + RING + RING_GAP
    p_ring = (y0, nmos_y + NMOS_W + GATE_SLOTS[1][1] + 0.34 + RING)
    well_bottom = p_ring[1] + 0.6
    n_ring_bottom = well_bottom + 0.18
    pmos_y = n_ring_bottom + RING + 0.3 + GATE_SLOTS[1][1]
    pmos_top = pmos_y + PMOS_W
    n_ring_top = pmos_top + GATE_SLOTS[1][1] + 0.3 + RING
    well_top = n_ring_top + 0.18

    # HORIZONTAL PLAN
    n_ring = (x0 + 0.18, x0 + 0.18 + pmos_len + 2 * (RING + RING_GAP))
    pmos_x = n_ring[0] + RING + RING_GAP
    middle = pmos_x + pmos_len / 2
    nmos_x = snap(middle - nmos_len / 2)
    p_ring_x = (nmos_x - RING_GAP - RING, nmos_x + nmos_len + RING_GAP + RING)

    # NMOS PAIR
    guard_ring(cell, p_ring_x[0], p_ring[0], p_ring_x[1], p_ring[1], PSDM)
    mos_row(cell, nmos_x, nmos_y, "n", True, NMOS_W, NMOS_L, nmos_gates, nmos_diffs,
             [("TN", 0.2, 1.5, None, None), ("VSS", 1.85, 3.15, x0, p_ring_x[1]),
              ("TP", 3.5, 4.8, None, None)],
             [("TP", *GATE_SLOTS[0], None, None), ("TN", *GATE_SLOTS[1], None, None)], sd=NMOS_SD)
    for x in (p_ring_x[0] + RING / 2, p_ring_x[1] - RING / 2):
        ring_tie(cell, x, nmos_y + 1.85, nmos_y + 3.15)

    # PMOS PAIR
    box(cell, NWELL, x0, well_bottom, n_ring[1] + 0.18, well_top)
    guard_ring(cell, n_ring[0], n_ring_bottom, n_ring[1], n_ring_top, NSDM)
    tail_rail = (pmos_top - 3.15, pmos_top - 1.85)
    mos_row(cell, pmos_x, pmos_y, "p", True, PMOS_W, PMOS_L, pmos_gates, pmos_diffs,
             [("TP", 0.2, 1.5, None, None), ("TAIL", 1.85, 3.15, n_ring[0], n_ring[1]),
              ("TN", 3.5, 4.8, None, None)],
             [("TN", *GATE_SLOTS[0], None, None), ("TP", *GATE_SLOTS[1], None, None)], side=-1,
             far_rails=[("TP", *GATE_SLOTS[0], None, None), ("TN", *GATE_SLOTS[1], None, None)])
    for x in (n_ring[0] + RING / 2, n_ring[1] - RING / 2):
        ring_tie(cell, x, *tail_rail)

    # TANK STRAPS
    # Third-metal straps tie every drain and gate rail of one side together; they alternate
    # TP TN TN TP so that both sides see the same rails.
    rails = {"TN": [(nmos_y + 0.2, nmos_y + 1.5), (nmos_y + NMOS_W + GATE_SLOTS[1][0], nmos_y + NMOS_W + GATE_SLOTS[1][1]),
                    (pmos_y - GATE_SLOTS[0][1], pmos_y - GATE_SLOTS[0][0]), (pmos_y + 0.2, pmos_y + 1.5),
                    (pmos_top + GATE_SLOTS[1][0], pmos_top + GATE_SLOTS[1][1])],
             "TP": [(nmos_y + 3.5, nmos_y + 4.8), (nmos_y + NMOS_W + GATE_SLOTS[0][0], nmos_y + NMOS_W + GATE_SLOTS[0][1]),
                    (pmos_y - GATE_SLOTS[1][1], pmos_y - GATE_SLOTS[1][0]), (pmos_top - 1.5, pmos_top - 0.2),
                    (pmos_top + GATE_SLOTS[0][0], pmos_top + GATE_SLOTS[0][1])]}
    channel = (nmos_y + NMOS_W + pmos_y) / 2
    bars = {"TP": (channel - 2.6, channel - 1.0), "TN": (channel + 1.0, channel + 2.6)}
    first = nmos_x + 1.0
    step = (nmos_len - 2.0 - STRAP_W) / (len(STRAPS) - 1)
    for k, net in enumerate(STRAPS):
        a = snap(first + k * step)
        b = a + STRAP_W
        box(cell, MET3, a, nmos_y + 0.2, b, pmos_top + GATE_SLOTS[1][1])
        for low, high in rails[net]:
            cuts(cell, VIA2, a + 0.065, low + ENCLOSE, b - 0.065, high - ENCLOSE)
        cuts(cell, VIA3, a + 0.09, bars[net][0] + 0.09, b - 0.09, bars[net][1] - 0.09)
    for net, (low, high) in bars.items():
        box(cell, MET4, x0, low, first + (len(STRAPS) - 1) * step + STRAP_W, high)
        label(cell, MET4, net, x0, low, x0 + 2.0, high)

    label(cell, MET2, "VSS", x0, nmos_y + 1.85, x0 + 2.0, nmos_y + 3.15)
    return {"right": n_ring[1] + 0.18, "tail_rail": tail_rail, "p_ring": (p_ring_x[0], p_ring[0], p_ring_x[1], p_ring[1]),
            "top": well_top}


TAIL_ROWS = 4
MIRROR_ROWS = (1, 2)
TAIL_UNITS = 52        # units of two fingers in each row
MIRROR_UNITS = 2       # diode units in each mirror row
TAIL_PITCH = 8.1
TAIL_BUS = 2.4
TAIL_Y = 4.47          # bottom of the tail ring


def tail_mirror(cell, x0, y0):
    """Tail device in rows, with the diode device in the middle of the two centre rows."""
    side_units = (TAIL_UNITS - MIRROR_UNITS) // 2
    tail_units = [("GTAIL", "TAIL")] * TAIL_UNITS
    mirror_units = [("GTAIL", "TAIL")] * side_units + [("ITAIL", "ITAIL")] * MIRROR_UNITS + [("GTAIL", "TAIL")] * side_units
    length = row_length(2 * TAIL_UNITS + 2, TAIL_L)
    ring = (x0, y0, x0 + length + 2 * (RING + RING_GAP), y0 + 2 * (RING + RING_GAP) + (TAIL_ROWS - 1) * TAIL_PITCH
            + TAIL_W + GATE_SLOTS[1][1] + 0.3 - RING_GAP)
    row_x = x0 + RING + RING_GAP
    box(cell, NWELL, ring[0] - 0.18, ring[1] - 0.18, ring[2] + 0.18, ring[3] + 0.18)
    guard_ring(cell, *ring, NSDM)

    # BUSES
    # The pair's tail rail lands on the left part of the tail bus and the rows' on the right part.
    tail_bus = (ring[0] - 0.18 - 1.0 - TAIL_BUS, ring[0] - 0.18 - 1.0)
    gate_bus = (ring[2] + 0.6, ring[2] + 1.6)
    supply_bus = (ring[2] + 2.2, ring[2] + 4.2)

    mirror_x = None
    tails = []
    for r in range(TAIL_ROWS):
        y = y0 + RING + RING_GAP + r * TAIL_PITCH
        units = mirror_units if r in MIRROR_ROWS else tail_units
        gates, diffs = finger_plan(units, "VDD")
        if r in MIRROR_ROWS:
            pitch = TAIL_L + SD
            first = row_x + SD / 2 + (1 + 2 * side_units) * pitch
            last = row_x + SD / 2 + (1 + 2 * (side_units + MIRROR_UNITS)) * pitch
            mirror_x = (first, last)
            rails = [("VDD", 0.2, 1.5, None, supply_bus[1]), ("TAIL", 1.85, 3.15, tail_bus[0] + 1.4, None),
                     ("ITAIL", 3.5, 4.8, first - 0.3, last + 0.3)]
            gate_rails = [("GTAIL", *GATE_SLOTS[0], None, gate_bus[1]),
                          ("ITAIL", *GATE_SLOTS[1], first - 0.3, last + 0.3)]
            tails.append((y + 1.85, y + 3.15))
            supply = (y + 0.2, y + 1.5)
        else:
            rails = [("VDD", 0.2, 2.3, None, supply_bus[1]), ("TAIL", 2.7, 4.8, tail_bus[0] + 1.4, None)]
            gate_rails = [("GTAIL", *GATE_SLOTS[0], None, gate_bus[1])]
            tails.append((y + 2.7, y + 4.8))
            supply = (y + 0.2, y + 2.3)
        mos_row(cell, row_x, y, "p", False, TAIL_W, TAIL_L, gates, diffs, rails, gate_rails)
        ring_tie(cell, ring[2] - RING / 2, *supply)
        cuts(cell, VIA2, supply_bus[0] + 0.065, supply[0] + ENCLOSE, supply_bus[1] - 0.065, supply[1] - ENCLOSE)
        cuts(cell, VIA2, tail_bus[0] + 1.4 + 0.065, tails[-1][0] + ENCLOSE, tail_bus[1] - 0.065, tails[-1][1] - ENCLOSE)
        gate = (y + TAIL_W + GATE_SLOTS[0][0], y + TAIL_W + GATE_SLOTS[0][1])
        cuts(cell, VIA2, gate_bus[0] + 0.065, gate[0] + ENCLOSE, gate_bus[1] - 0.065, gate[1] - ENCLOSE)

    # WELL TAPS BETWEEN ROWS
    # The ring alone leaves the middle of each row more than 15 um from a tap (LU.3).
    for r in range(TAIL_ROWS - 1):
        y = y0 + RING + RING_GAP + r * TAIL_PITCH + TAIL_W + GATE_SLOTS[1][1] + 0.3
        tap_strip(cell, ring[0], ring[2], y, NSDM)

    # DIODE DEVICE STRAP
    # The drain and gate rails of the diode rows meet on one strap, which runs down to the filter.
    centre = (mirror_x[0] + mirror_x[1]) / 2
    strap = (snap(centre - 0.75), snap(centre + 0.75))
    top_row = y0 + RING + RING_GAP + MIRROR_ROWS[1] * TAIL_PITCH
    for r in MIRROR_ROWS:
        y = y0 + RING + RING_GAP + r * TAIL_PITCH
        for low, high in ((y + 3.5, y + 4.8), (y + TAIL_W + GATE_SLOTS[1][0], y + TAIL_W + GATE_SLOTS[1][1])):
            cuts(cell, VIA2, strap[0] + 0.065, low + ENCLOSE, strap[1] - 0.065, high - ENCLOSE)

    bottom = ring[1]
    box(cell, MET3, tail_bus[0], min(t[0] for t in tails), tail_bus[1], max(t[1] for t in tails))
    box(cell, MET3, supply_bus[0], ring[1], supply_bus[1], ring[3])
    box(cell, MET3, gate_bus[0], ring[1], gate_bus[1], ring[3])
    label(cell, MET3, "VDD", supply_bus[0], ring[3] - 2.0, supply_bus[1], ring[3])
    return {"tail_bus": tail_bus, "gate_bus": gate_bus, "strap": strap, "strap_top": top_row + TAIL_W + GATE_SLOTS[1][1],
            "bottom": bottom, "right": supply_bus[1], "top": ring[3] + 0.18}


def poly_resistor(cell, x0, y0, w, l):
    """res_high_po along x, body from x0 to x0 + l and centred on y0; returns the two contact heads."""
    head = 2.08
    narrow = w < 0.5
    poly = (x0 - head, y0 - w / 2, x0 + l + head, y0 + w / 2)
    box(cell, POLY, *poly)
    box(cell, POLYRES, x0, poly[1], x0 + l, poly[3])
    # RPM is at least 1.27 um wide (rpm.1a), so it reaches well beyond a narrow body
    margin = 0.46 if narrow else 0.2
    box(cell, RPM, poly[0] - 0.2, poly[1] - margin, poly[2] + 0.2, poly[3] + margin)
    box(cell, NPC, poly[0] - 0.095, poly[1] - 0.095, poly[2] + 0.095, poly[3] + 0.095)
    box(cell, PSDM, poly[0] - 0.775, poly[1] - 0.775, poly[2] + 0.775, poly[3] + 0.775)
    slots = (-0.095,) if narrow else (-0.45, 0.26)
    reach = 0.085 if narrow else 0.6
    half = 0.3 if narrow else 0.655
    heads = []
    for inner, outer in ((x0, x0 - head), (x0 + l, x0 + l + head)):
        sign = 1 if outer > inner else -1
        for offset in slots:
            box(cell, LICON, inner, y0 + offset, inner + sign * 2.0, y0 + offset + 0.19)
        box(cell, LI, inner - sign * 0.08, poly[1], outer, poly[3])
        cuts(cell, MCON, inner, y0 - reach, inner + sign * 2.0, y0 + reach)
        metal = (min(inner - sign * 0.055, inner + sign * 2.05), y0 - half, max(inner - sign * 0.055, inner + sign * 2.05), y0 + half)
        box(cell, MET1, *metal)
        heads.append(metal)
    return heads


def jacl_core(library):
    cell = library.new_cell("jacl_core")
    pair = cross_pair(cell, 0.0, 0.0)
    tail = tail_mirror(cell, pair["right"] + 1.0 + TAIL_BUS + 1.0 + 0.18, TAIL_Y)

    # TAIL NET
    box(cell, MET2, pair["right"] - 0.5, pair["tail_rail"][0], tail["tail_bus"][0] + 1.0, pair["tail_rail"][1])
    cuts(cell, VIA2, tail["tail_bus"][0] + 0.065, pair["tail_rail"][0] + ENCLOSE, tail["tail_bus"][0] + 1.0 - 0.065,
         pair["tail_rail"][1] - ENCLOSE)
    box(cell, MET3, tail["tail_bus"][0], pair["tail_rail"][0], tail["tail_bus"][1], pair["tail_rail"][1])

    # TAIL MIRROR PINS
    # The gate filter sits in jacl_bias, so the gate bus and the diode strap are both pins.
    box(cell, MET3, tail["strap"][0], tail["bottom"], tail["strap"][1], tail["strap_top"])
    label(cell, MET3, "ITAIL", tail["strap"][0], tail["bottom"], tail["strap"][1], tail["bottom"] + 1.4)
    label(cell, MET3, "GTAIL", tail["gate_bus"][0], tail["bottom"], tail["gate_bus"][1], tail["bottom"] + 1.4)

    top = max(pair["top"], tail["top"])
    box(cell, BOUNDARY, -0.5, -0.5, tail["right"] + 0.5, top + 0.5)
    return cell


# VARACTOR

def load_generator(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "tools" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# unit counts, coupling caps and the gate resistor come from the netlist generator
GENERATOR = load_generator("make_varactor")
UNIT_FINGER = GENERATOR.UNIT_W / GENERATOR.UNIT_NF
UNIT_ROW = row_length(GENERATOR.UNIT_NF, GENERATOR.UNIT_L)
UNIT_RING_Y = GATE_SLOTS[0][1] + 0.3     # diffusion to tap ring, across the fingers
UNIT_WELL = (UNIT_ROW + 2 * (RING_GAP + RING + 0.18), UNIT_FINGER + 2 * (UNIT_RING_Y + RING + 0.18))
UNIT_PITCH = (snap(UNIT_WELL[0] + 1.4), snap(UNIT_WELL[1] + 1.4))
GATE_STRAP = (0.6, 1.8)                  # from the left end of the row
TAP_STRAP = (UNIT_ROW - 1.8, UNIT_ROW - 0.6)
GATE_RESISTOR_W = 0.35
AXIS_GAP = 1.0        # axis to the edge of either tank plate
TANK_STRIP = 5.0      # tank plate between the coupling caps
MIM_MARGIN = 0.5      # bottom plate beyond the capm
MIM_CLEAR = 1.34      # capm to unrelated metal 3 (Magic capm.11)
WIRE = 1.0            # tap and control wires in the channels
BAR = 1.5             # tap and control bars


def varactor_unit(cell, x0, y0):
    """One pfet_01v8 unit in its own n-well, fingers along x from x0, diffusion from y0.

    Every diffusion and the well ring are on the tap rail, and every gate is contacted at
    both ends from a gate rail above and below the row.
    """
    right = x0 + UNIT_ROW
    ring = (x0 - RING_GAP - RING, y0 - UNIT_RING_Y - RING, right + RING_GAP + RING, y0 + UNIT_FINGER + UNIT_RING_Y + RING)
    box(cell, NWELL, ring[0] - 0.18, ring[1] - 0.18, ring[2] + 0.18, ring[3] + 0.18)
    guard_ring(cell, *ring, NSDM)
    gates = ["G"] * GENERATOR.UNIT_NF
    diffs = ["VB"] * (GENERATOR.UNIT_NF + 1)
    mos_row(cell, x0, y0, "p", False, UNIT_FINGER, GENERATOR.UNIT_L, gates, diffs,
            [("VB", 0.2, UNIT_FINGER - 0.2, ring[0], ring[2])],
            [("G", *GATE_SLOTS[0], None, None)], far_rails=[("G", *GATE_SLOTS[0], None, None)])
    for x in (ring[0] + RING / 2, ring[2] - RING / 2):
        ring_tie(cell, x, y0 + 0.2, y0 + UNIT_FINGER - 0.2)

    # STRAP LANDINGS
    gate_rails = [(y0 + UNIT_FINGER + GATE_SLOTS[0][0], y0 + UNIT_FINGER + GATE_SLOTS[0][1]),
                  (y0 - GATE_SLOTS[0][1], y0 - GATE_SLOTS[0][0])]
    for low, high in gate_rails:
        via_stack(cell, x0 + GATE_STRAP[0], low, x0 + GATE_STRAP[1], high, MET2, MET4)
    cuts(cell, VIA2, x0 + TAP_STRAP[0] + 0.065, y0 + 0.2 + ENCLOSE, x0 + TAP_STRAP[1] - 0.065,
         y0 + UNIT_FINGER - 0.2 - ENCLOSE)


def pair_plan(units, ratio):
    """Columns and rows of one side's units, so that the array is about as wide as its cap."""
    side = GENERATOR.coupling_side(units, ratio)
    columns = max(1, min(units, round((side + 2 * MIM_MARGIN) / UNIT_PITCH[0])))
    rows = math.ceil(units / columns)
    width = max(side + 2 * MIM_MARGIN, columns * UNIT_PITCH[0] - 1.4)
    return side, columns, rows, width


def varactor_side(cell, x0, tap, units, ratio, channel):
    """Cap, gate resistor and units of one pair on the TP side (y > 0), left edge at x0.

    Channel is the pair's (tap wire, control wire) x ranges to the left. Returns the top of
    the tap bar and the bottom plate's right edge.
    """
    side, columns, rows, width = pair_plan(units, ratio)

    # COUPLING CAP
    plate = (snap(x0 + (width - side) / 2 - MIM_MARGIN), AXIS_GAP)
    capm = (plate[0] + MIM_MARGIN, AXIS_GAP + MIM_MARGIN, plate[0] + MIM_MARGIN + side, AXIS_GAP + MIM_MARGIN + side)
    box(cell, MET3, plate[0], plate[1], capm[2] + MIM_MARGIN, capm[3] + MIM_MARGIN)
    box(cell, CAPM, *capm)
    left, bottom, right, top = cuts(cell, VIA3, capm[0] + 0.3, capm[1] + 0.3, capm[2] - 0.3, capm[3] - 0.3)
    box(cell, MET4, left - 0.105, bottom - 0.105, right + 0.105, top + 0.105)

    # GATE RESISTOR
    # The resistor lies between the cap and the units, control head towards the channel. Its
    # stack to metal 4 keeps the capm clearance that Magic asks of unrelated metal 3.
    centre = capm[3] + MIM_CLEAR + 0.46
    body = x0 + 1.0 + 2.08
    control, gate = poly_resistor(cell, body, centre, GATE_RESISTOR_W, GENERATOR.GATE_RESISTOR_L[tap])
    if not (capm[0] <= gate[0] and gate[2] <= capm[2]):
        raise ValueError("gate resistor head is not over its cap")
    via_stack(cell, *gate, MET1, MET4)
    box(cell, MET4, gate[0], capm[3] - 1.0, gate[2], gate[3])
    via_stack(cell, *control, MET1, MET2)
    box(cell, MET2, channel[1][0], control[1], control[2], control[3])

    # UNITS
    well_bottom = centre + 2.0
    first = well_bottom + UNIT_WELL[1] / 2 - UNIT_FINGER / 2
    array_x = snap(x0 + (width - (columns * UNIT_PITCH[0] - 1.4)) / 2)
    row_x = array_x + RING_GAP + RING + 0.18
    for index in range(units):
        row, column = divmod(index, columns)
        varactor_unit(cell, row_x + column * UNIT_PITCH[0], first + row * UNIT_PITCH[1])

    # STRAPS
    # Gate straps in metal 4 run from the top plate over every unit of their column, tap
    # straps in metal 3 from the bottom unit up to the tap bar.
    well_top = first + (rows - 1) * UNIT_PITCH[1] + UNIT_FINGER + UNIT_RING_Y + RING + 0.18
    tap_bar = (well_top + 0.8, well_top + 0.8 + BAR)
    for column in range(min(columns, units)):
        x = row_x + column * UNIT_PITCH[0]
        last = first + ((units - 1 - column) // columns) * UNIT_PITCH[1]
        box(cell, MET4, x + GATE_STRAP[0], capm[3] - 1.0, x + GATE_STRAP[1], last + UNIT_FINGER + GATE_SLOTS[0][1])
        box(cell, MET3, x + TAP_STRAP[0], first + 0.2, x + TAP_STRAP[1], tap_bar[1])
    box(cell, MET3, channel[0][0], tap_bar[0], x0 + width, tap_bar[1])
    cuts(cell, VIA2, channel[0][0] + 0.065, tap_bar[0] + ENCLOSE, channel[0][1] - 0.065, tap_bar[1] - ENCLOSE)
    return {"tap_bar": tap_bar[1], "plate": capm[2] + MIM_MARGIN}


def jacl_varactor(library):
    cell = library.new_cell("jacl_varactor")
    half = gdstk.Cell("half")

    # FLOORPLAN
    # Pairs from left to right, each behind a channel that carries its tap and the control
    # line across the tank plates. The TN side is the TP side mirrored about the axis.
    inner = RING + 1.5
    channels, lefts, x = [], [], inner
    for tap, units, ratio, reason in GENERATOR.PAIRS:
        channels.append(((x, x + WIRE), (x + WIRE + 0.8, x + 2 * WIRE + 0.8)))
        lefts.append(x + 2 * WIRE + 0.8 + 1.6)
        x = lefts[-1] + pair_plan(units, ratio)[3] + 1.6
    right = x - 1.6 + inner

    sides = [varactor_side(half, left, tap, units, ratio, channel)
             for left, channel, (tap, units, ratio, reason) in zip(lefts, channels, GENERATOR.PAIRS)]

    # TANK PLATE
    plate_end = sides[-1]["plate"]
    box(half, MET3, 0.0, AXIS_GAP, plate_end, AXIS_GAP + TANK_STRIP)

    # CONTROL BAR AND CHANNELS
    control_bar = (max(side["tap_bar"] for side in sides) + 1.0, max(side["tap_bar"] for side in sides) + 1.0 + BAR)
    pin_top = control_bar[1] + 0.8 + 2.0
    box(half, MET3, channels[0][1][0], control_bar[0], channels[-1][1][1], control_bar[1])
    for tap_wire, control_wire in channels:
        box(half, MET2, tap_wire[0], 0.0, tap_wire[1], pin_top)
        box(half, MET2, control_wire[0], 0.0, control_wire[1], control_bar[1])
        cuts(half, VIA2, control_wire[0] + 0.065, control_bar[0] + ENCLOSE, control_wire[1] - 0.065, control_bar[1] - ENCLOSE)

    # MIRROR
    for polygon in half.polygons:
        cell.add(polygon.copy())
        cell.add(polygon.copy().mirror((0, 0), (1, 0)))

    # SUBSTRATE RING
    top = pin_top + 1.0 + RING
    guard_ring(cell, 0.0, -top, right, top, PSDM)

    # PINS
    label(cell, MET3, "TP", 0.0, AXIS_GAP, 2.0, AXIS_GAP + TANK_STRIP)
    label(cell, MET3, "TN", 0.0, -AXIS_GAP - TANK_STRIP, 2.0, -AXIS_GAP)
    label(cell, MET3, "VCTRL", channels[0][1][0], control_bar[0], channels[0][1][0] + 2.0, control_bar[1])
    for (tap, units, ratio, reason), (tap_wire, control_wire) in zip(GENERATOR.PAIRS, channels):
        label(cell, MET2, f"VB{tap}", tap_wire[0], pin_top - 2.0, tap_wire[1], pin_top)
    label(cell, MET1, "VSS", 0.0, top - 4.0, RING, top - 2.0)

    box(cell, BOUNDARY, -0.5, -top - 0.5, right + 0.5, top + 0.5)
    return cell


# BANK

def bank_values():
    """Unit side, switch fingers, centring side and resistor lengths, read from the schematic."""
    values = {}
    for line in (ROOT / "circuit" / "jacl_bank.spice").read_text().splitlines():
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        settings = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        keyword = words[0].lower()
        if keyword == ".subckt" and words[1] == "jacl_bank_unit":
            values["unit_side"] = float(settings["unit_side"])
            values["fingers"] = int(settings["fingers"])
        elif keyword == ".param" and "centring_side" in settings:
            values["centring_side"] = float(settings["centring_side"])
        elif keyword.startswith("xr"):
            values[words[0].upper()] = float(settings["l"])
    if values["XRPU"] != values["XRNU"] or values["XRPD"] != values["XRND"]:
        raise ValueError("the node resistors of SP and SN differ, so the halves cannot mirror")
    return values


BANK = bank_values()
BANK_ORDER = (2, 1, 2, 0, 2, 1, 2)      # bit of each unit, left to right
SWITCH_FINGER, SWITCH_L = 5.0, 0.15
SWITCH_RING = SWITCH_FINGER / 2 + GATE_SLOTS[0][1] + 0.34 + RING
RES_PITCH = 1.2
NODE_BODY = 2.4        # axis to the node resistor bodies
GATE_BODY = 5.0        # axis to the gate resistor body
PLATE_Y = 3.9          # axis to the bottom plates, which keeps the capm 1.34 um from the switch stacks
STRIP = 4.0            # tank strip beyond the plates
SEGMENTS = 4           # of the 190 um divider resistor
BUS = 1.0
BUS_GAP = 0.5


def vertical_resistor(cell, x, y0, l):
    """res_high_po along y, body from y0 to y0 + l and centred on x; returns the low and high heads."""
    scratch = gdstk.Cell("scratch")
    heads = poly_resistor(scratch, 0.0, 0.0, 0.35, l)
    for polygon in scratch.polygons:
        cell.add(polygon.rotate(math.pi / 2).translate(x, y0))
    return [(snap(x - d), snap(y0 + a), snap(x - b), snap(y0 + c)) for a, b, c, d in heads]


def join_heads(cell, row, kind, l, edges):
    """Poly and local interconnect bars over the gate heads of a row whose gates are one net."""
    gap = 0.19 if kind == "n" else 0.235
    head = max(l / 2, 0.165)
    left, right = row["centres"][0], row["centres"][-1]
    for edge, sense in edges:
        box(cell, POLY, left - head, edge + sense * (gap - 0.08), right + head, edge + sense * (gap + 0.59))
        box(cell, LI, left - 0.175, edge + sense * gap, right + 0.175, edge + sense * (gap + 0.53))


def bank_mim(cell, xc, y0, side):
    """cap_mim_m3_1 centred on xc, bottom plate from y0; returns the capm."""
    capm = (snap(xc - side / 2), y0 + MIM_MARGIN, snap(xc - side / 2) + side, y0 + MIM_MARGIN + side)
    box(cell, MET3, capm[0] - MIM_MARGIN, y0, capm[2] + MIM_MARGIN, capm[3] + MIM_MARGIN)
    box(cell, CAPM, *capm)
    left, bottom, right, top = cuts(cell, VIA3, capm[0] + 0.3, capm[1] + 0.3, capm[2] - 0.3, capm[3] - 0.3)
    box(cell, MET4, left - 0.105, bottom - 0.105, right + 0.105, top + 0.105)
    return capm


def bank_column(cx):
    """Places in one unit column from its left edge cx."""
    row = row_length(BANK["fingers"], SWITCH_L)
    plan = {"gate": cx + 0.6, "ring": (cx + 2.1, cx + 2.1 + row + 2 * (RING_GAP + RING))}
    plan["row"] = plan["ring"][0] + RING_GAP + RING
    plan["centre"] = snap(plan["row"] + row / 2)
    plate = BANK["unit_side"] / 2 + MIM_MARGIN
    plan["pull_up"] = snap(max(plan["ring"][1] + 1.5, plan["centre"] + plate + 1.0))
    plan["pull_down"] = plan["pull_up"] + RES_PITCH
    plan["pitch"] = snap(plan["pull_down"] + RES_PITCH - 0.6 - cx)
    return plan


def bank_plan(left):
    """Every x and y that the halves and the top cell share."""
    plan = {"pitch": bank_column(0.0)["pitch"], "strip": (PLATE_Y + BANK["unit_side"] + 2 * MIM_MARGIN,)}
    plan["strip"] += (plan["strip"][0] + max(STRIP, BANK["centring_side"] + 2 * MIM_MARGIN + 1.0),)
    plan["columns"] = [left + (k + 1) * plan["pitch"] for k in range(len(BANK_ORDER))]
    plan["dummies"] = [left, left + (len(BANK_ORDER) + 1) * plan["pitch"]]
    plan["row_end"] = bank_column(plan["columns"][-1])["pull_down"] + 0.6

    # BUSES
    # Node resistor buses first, then the gate resistor buses beyond the gate resistor heads.
    node_top = NODE_BODY + BANK["XRPU"] + 2.05
    plan["vss"] = (node_top + 0.6, node_top + 0.6 + 1.5)
    plan["off"] = {bit: (plan["vss"][1] + BUS_GAP + bit * (BUS + BUS_GAP),
                         plan["vss"][1] + BUS_GAP + bit * (BUS + BUS_GAP) + BUS) for bit in range(3)}
    gate_top = GATE_BODY + BANK["XRG"] + 2.05
    if gate_top < plan["off"][2][1] + BUS_GAP:
        raise ValueError("gate resistor ends under the node resistor buses")
    plan["on"] = {bit: (gate_top + 0.6 + bit * (BUS + BUS_GAP), gate_top + 0.6 + bit * (BUS + BUS_GAP) + BUS)
                  for bit in range(3)}
    return plan


def unit_names():
    """Schematic instance of each unit in the row, in order of its bit."""
    count = {bit: 0 for bit in BANK_ORDER}
    names = []
    for bit in BANK_ORDER:
        suffix = "" if BANK_ORDER.count(bit) == 1 else "abcd"[count[bit]]
        names.append(f"xu{bit}{suffix}")
        count[bit] += 1
    return names


def bank_half_unit(half, cx, bit, plan):
    """Unit cap and node resistors on the TP side; the TN side is their mirror."""
    column = bank_column(cx)
    capm = bank_mim(half, column["centre"], PLATE_Y, BANK["unit_side"])

    # TOP PLATE TO THE SWITCH
    centre = column["centre"]
    via_stack(half, centre - 1.0, 0.2, centre + 1.0, SWITCH_FINGER / 2 - 0.2, MET2, MET4)
    box(half, MET4, centre - 1.0, 0.2, centre + 1.0, capm[1] + 1.0)

    # NODE RESISTORS
    # The RPM of the TP and TN heads would be 0.24 um apart across the axis, so it is drawn across.
    box(half, RPM, column["pull_up"] - 0.635, 0.0, column["pull_down"] + 0.635, NODE_BODY)
    for x, bus in ((column["pull_up"], plan["off"][bit]), (column["pull_down"], plan["vss"])):
        near, far = vertical_resistor(half, x, NODE_BODY, BANK["XRPU"])
        cuts(half, VIA1, x - 0.215, max(near[1], 0.2) + ENCLOSE, x + 0.215, SWITCH_FINGER / 2 - 0.2 - ENCLOSE)
        box(half, MET1, far[0], far[1], far[2], bus[1])
        cuts(half, VIA1, x - 0.215, bus[0] + ENCLOSE, x + 0.215, bus[1] - ENCLOSE)


def bank_half_dummy(half, cx, plan):
    """Dummy unit cap with its top plate tied to its bottom plate."""
    centre = bank_column(cx)["centre"]
    capm = bank_mim(half, centre, PLATE_Y, BANK["unit_side"])
    box(half, MET4, centre - 1.0, capm[3] - 1.0, centre + 1.0, plan["strip"][1] - 0.3)
    cuts(half, VIA3, centre - 0.9, plan["strip"][0] + 0.3, centre + 0.9, plan["strip"][1] - 0.4)


def bank_switch(cell, cx, bit, name, plan):
    """Switch across the axis in its own p+ ring, with its gate resistor on the TP side."""
    column = bank_column(cx)
    fingers = BANK["fingers"]
    gates = ["GATE"] * fingers
    diffs = ["SN" if k % 2 == 0 else "SP" for k in range(fingers + 1)]
    node_end = column["pull_down"] + 0.45
    gate_rail = ("GATE", *GATE_SLOTS[0], column["gate"] - 0.45, None)
    y0 = -SWITCH_FINGER / 2
    row = mos_row(cell, column["row"], y0, "n", False, SWITCH_FINGER, SWITCH_L, gates, diffs,
                  [("SN", 0.2, SWITCH_FINGER / 2 - 0.2, None, node_end),
                   ("SP", SWITCH_FINGER / 2 + 0.2, SWITCH_FINGER - 0.2, None, node_end)],
                  [gate_rail], far_rails=[gate_rail])
    join_heads(cell, row, "n", SWITCH_L, [(-y0, 1), (y0, -1)])
    guard_ring(cell, column["ring"][0], -SWITCH_RING, column["ring"][1], SWITCH_RING, PSDM)
    net_label(cell, MET2, f"{name}/sp", column["pull_up"], SWITCH_FINGER / 4)
    net_label(cell, MET2, f"{name}/sn", column["pull_up"], -SWITCH_FINGER / 4)
    net_label(cell, MET2, f"{name}/gate", column["gate"], 0.0)

    # GATE RESISTOR
    x = column["gate"]
    near, far = vertical_resistor(cell, x, GATE_BODY, BANK["XRG"])
    box(cell, MET2, x - 0.45, -SWITCH_FINGER / 2 - GATE_SLOTS[0][1], x + 0.45, GATE_BODY)
    cuts(cell, VIA1, x - 0.215, near[1] + ENCLOSE, x + 0.215, GATE_BODY - ENCLOSE)
    box(cell, MET1, far[0], far[1], far[2], plan["on"][bit][1])
    cuts(cell, VIA1, x - 0.215, plan["on"][bit][0] + ENCLOSE, x + 0.215, plan["on"][bit][1] - ENCLOSE)
    return column["ring"]


def net_label(cell, layer, text, x, y):
    """Label that names an inner net, with no pin."""
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer[0], texttype=5))


def riser_tap(cell, x, y0, y1):
    """Via from a second-metal wire up to a third-metal riser centred on x."""
    cuts(cell, VIA2, x - 0.4 + 0.065, y0 + ENCLOSE, x + 0.4 - 0.065, y1 - ENCLOSE)


def bank_driver(cell, xa, y, risers):
    """Code driver: two inverters, the second from VON; p+ tap strip at y, n-well above.

    Risers gives the x of the driver's BN, BD, VON and VDD risers and of the B pin. Returns
    the y ranges that the risers take.
    """
    xp, xq = xa - 0.44, xa + 1.13
    n_y = y + RING + 0.5
    p_y = n_y + 1.0 + 2.5
    tap_y = p_y + 4.0 + 0.5
    right = xq + row_length(1, 0.15)

    # NMOS
    n1 = mos_row(cell, xa, n_y, "n", False, 1.0, 0.15, ["B"], ["BN", "VSS"],
                 [("BN", 0.2, 0.8, risers["BN"] - 0.4, xa + 0.445)], [("B", *GATE_SLOTS[0], risers["B"], None)])
    n2 = mos_row(cell, xq, n_y, "n", False, 1.0, 0.15, ["BN"], ["VSS", "BD"],
                 [("BD", 0.2, 0.8, xq + 0.285, risers["BD"] + 0.4)], [("BN", *GATE_SLOTS[1], risers["BN"] - 0.4, None)])
    box(cell, NSDM, xa + row_length(1, 0.15), n_y - 0.125, xq, n_y + 1.125)
    tap_strip(cell, 0.0, right + 0.5, y, PSDM)
    for x in (n1["columns"][1], n2["columns"][0]):
        box(cell, MET1, x - 0.13, y + 0.2, x + 0.13, n_y + 0.5)

    # PMOS
    # The gate rails in the channel are shared: B below, BN above.
    p1 = mos_row(cell, xp, p_y, "p", False, 4.0, 0.15, ["B", "B"], ["VDD", "BN", "VDD"],
                 [("BN", 0.3, 1.6, risers["BN"] - 0.4, xp + 0.885)], [("B", *GATE_SLOTS[1], risers["B"], None)], side=-1)
    join_heads(cell, p1, "p", 0.15, [(p_y, -1)])
    mos_row(cell, xq, p_y, "p", False, 2.0, 0.15, ["BN"], ["VON", "BD"],
            [("VON", 0.2, 0.85, xq - 0.155, risers["VON"] + 0.4), ("BD", 1.15, 1.8, xq + 0.285, risers["BD"] + 0.4)],
            [("BN", *GATE_SLOTS[0], risers["BN"] - 0.4, None)], side=-1)
    box(cell, PSDM, xp + row_length(2, 0.15), p_y - 0.125, xq, p_y + 2.125)
    box(cell, NWELL, xp - 0.6, n_y + 1.9, right + 0.6, tap_y + RING + 0.18)
    tap_strip(cell, xp - 0.4, right + 0.4, tap_y, NSDM)
    for x in (p1["columns"][0], p1["columns"][2]):
        box(cell, MET1, x - 0.13, p_y + 2.0, x + 0.13, tap_y + 0.2)
    box(cell, MET1, right + 0.4, tap_y, risers["VDD"] + 0.4, tap_y + RING)
    via_stack(cell, risers["VDD"] - 0.4, tap_y - 0.2, risers["VDD"] + 0.4, tap_y + RING + 0.2, MET1, MET3)

    # RISER TAPS
    channel = n_y + 1.0
    for y0, y1 in ((n_y + 0.2, n_y + 0.8), (p_y + 2.4, p_y + 3.7), (channel + GATE_SLOTS[1][0], channel + GATE_SLOTS[1][1])):
        riser_tap(cell, risers["BN"], y0, y1)
    for y0, y1 in ((n_y + 0.2, n_y + 0.8), (p_y + 0.2, p_y + 0.85)):
        riser_tap(cell, risers["BD"], y0, y1)
    riser_tap(cell, risers["VON"], p_y + 1.15, p_y + 1.8)
    return {"b": (channel + GATE_SLOTS[0][0], channel + GATE_SLOTS[0][1]), "bd": n_y + 0.2, "von": p_y + 1.8,
            "vdd": tap_y + RING + 0.2, "top": tap_y + RING + 0.18}


def von_divider(cell, x0, plan, risers):
    """VON divider: the long resistor in series segments, the short one beside them."""
    length = BANK["XRL2"] / SEGMENTS
    xs = [x0 + k * RES_PITCH for k in range(SEGMENTS + 1)]
    heads = [vertical_resistor(cell, x, -length / 2, length) for x in xs[:-1]]
    short = vertical_resistor(cell, xs[-1], -length / 2, BANK["XRL1"])

    # SERIES LINKS
    for k in range(SEGMENTS - 1):
        end = 1 if k % 2 == 0 else 0
        a, b = heads[k][end], heads[k + 1][end]
        box(cell, MET1, a[0], a[1] + 0.3, b[2], a[3] - 0.3)
    last = heads[-1][SEGMENTS % 2 == 1]
    box(cell, MET1, last[0], short[0][1] + 0.3, short[0][2], short[0][3] - 0.3)

    # ENDS
    first = heads[0][0]
    vss = (-plan["vss"][1], -plan["vss"][0])
    box(cell, MET1, first[0], vss[0], first[2], first[3])
    cuts(cell, VIA1, xs[0] - 0.215, vss[0] + ENCLOSE, xs[0] + 0.215, vss[1] - ENCLOSE)
    von = (short[0][1] + 0.3, short[0][3] - 0.3)
    box(cell, MET2, risers["VON"] - 0.4, von[0], xs[-1] + 0.3, von[1])
    cuts(cell, VIA1, xs[-1] - 0.215, von[0] + ENCLOSE, xs[-1] + 0.215, von[1] - ENCLOSE)
    riser_tap(cell, risers["VON"], *von)
    vdd = (short[1][1] + 0.3, short[1][3] - 0.3)
    box(cell, MET2, risers["VDD"] - 0.4, vdd[0], xs[-1] + 0.3, vdd[1])
    cuts(cell, VIA1, xs[-1] - 0.215, vdd[0] + ENCLOSE, xs[-1] + 0.215, vdd[1] - ENCLOSE)
    riser_tap(cell, risers["VDD"], *vdd)
    return {"von": von[0], "vdd": vdd[0]}


def jacl_bank(library):
    cell = library.new_cell("jacl_bank")
    half = gdstk.Cell("half")

    # FLOORPLAN
    # Left of the row, from the edge: B pins, BN risers, drivers, BD, VON and VDD risers, VON
    # divider. The units sit in one row across the axis with a dummy cap at each end.
    pin_x = 0.8
    bn_x = {bit: 3.2 + 1.4 * bit for bit in range(3)}
    driver_x = bn_x[2] + 2.0
    bd_x = {bit: driver_x + 3.4 + 1.4 * bit for bit in range(3)}
    von_x, vdd_x = bd_x[2] + 1.4, bd_x[2] + 2.8
    divider_x = vdd_x + 1.6
    plan = bank_plan(snap(divider_x + SEGMENTS * RES_PITCH + 1.2))
    dummy_right = bank_column(plan["dummies"][1])["centre"] + BANK["unit_side"] / 2 + MIM_MARGIN
    centring_x = snap(dummy_right + 1.5)
    end = centring_x + BANK["centring_side"] + 3.0
    ring_right = end + 1.0
    top = plan["on"][2][1] + 1.0 + RING
    bottom = -(plan["off"][2][1] + 1.0 + RING)

    # HALF
    for cx, bit in zip(plan["columns"], BANK_ORDER):
        bank_half_unit(half, cx, bit, plan)
    for cx in plan["dummies"]:
        bank_half_dummy(half, cx, plan)
    strip_left = bank_column(plan["dummies"][0])["centre"] - BANK["unit_side"] / 2 - MIM_MARGIN
    box(half, MET3, strip_left, plan["strip"][0], end, plan["strip"][1])
    box(half, MET2, 0.0, *plan["vss"][:1], ring_right, plan["vss"][1])
    for x in (RING / 2, ring_right - RING / 2):
        ring_tie(half, x, *plan["vss"])
    for bit, (low, high) in plan["off"].items():
        box(half, MET2, bn_x[bit] - 0.4, low, plan["row_end"], high)
        riser_tap(half, bn_x[bit], low, high)

    # MIRROR
    for polygon in half.polygons:
        cell.add(polygon.copy())
        cell.add(polygon.copy().mirror((0, 0), (1, 0)))

    # SWITCHES
    rings = [bank_switch(cell, cx, bit, name, plan) for cx, bit, name in zip(plan["columns"], BANK_ORDER, unit_names())]
    for (left, right), (next_left, _) in zip(rings, rings[1:] + [(ring_right, None)]):
        box(cell, MET1, right - 0.2, -0.15, next_left + 0.2, 0.15)
    for bit, (low, high) in plan["on"].items():
        box(cell, MET2, bd_x[bit] - 0.4, low, plan["row_end"], high)
        riser_tap(cell, bd_x[bit], low, high)

    # CENTRING CAP
    # Its bottom plate is the TP strip, and its top plate runs down to the TN strip in metal 4.
    side = BANK["centring_side"]
    middle = (plan["strip"][0] + plan["strip"][1]) / 2
    capm = (centring_x, snap(middle - side / 2), centring_x + side, snap(middle - side / 2) + side)
    box(cell, CAPM, *capm)
    left, low, right, high = cuts(cell, VIA3, capm[0] + 0.3, capm[1] + 0.3, capm[2] - 0.3, capm[3] - 0.3)
    box(cell, MET4, left - 0.105, -plan["strip"][1] + 0.3, right + 0.105, high + 0.105)
    cuts(cell, VIA3, left, -plan["strip"][1] + 0.4, right, -plan["strip"][0] - 0.3)

    # DRIVERS
    pitch = 10.5
    risers = {"VON": von_x, "VDD": vdd_x, "B": pin_x}
    drivers = []
    for bit in range(3):
        y = snap(-1.5 * pitch + bit * pitch)
        drivers.append(bank_driver(cell, driver_x, y, dict(risers, BN=bn_x[bit], BD=bd_x[bit])))
        label(cell, MET2, f"B{bit}", pin_x, *drivers[-1]["b"][:1], pin_x + 1.5, drivers[-1]["b"][1])
    divider = von_divider(cell, divider_x, plan, risers)

    # RISERS
    for bit in range(3):
        box(cell, MET3, bn_x[bit] - 0.4, -plan["off"][bit][1], bn_x[bit] + 0.4, plan["off"][bit][1])
        box(cell, MET3, bd_x[bit] - 0.4, drivers[bit]["bd"], bd_x[bit] + 0.4, plan["on"][bit][1])
    box(cell, MET3, von_x - 0.4, divider["von"], von_x + 0.4, drivers[2]["von"])
    box(cell, MET3, vdd_x - 0.4, divider["vdd"], vdd_x + 0.4, drivers[2]["vdd"])

    # SUBSTRATE RING
    guard_ring(cell, 0.0, bottom, ring_right, top, PSDM)

    # PINS
    label(cell, MET3, "TP", end - 2.0, plan["strip"][0], end, plan["strip"][1])
    label(cell, MET3, "TN", end - 2.0, -plan["strip"][1], end, -plan["strip"][0])
    label(cell, MET3, "VDD", vdd_x - 0.4, drivers[2]["vdd"] - 2.0, vdd_x + 0.4, drivers[2]["vdd"])
    label(cell, MET1, "VSS", 0.0, top - 4.0, RING, top - 2.0)

    box(cell, BOUNDARY, -0.5, bottom - 0.5, ring_right + 0.5, top + 0.5)
    return cell


# CELLS
CELLS = (jacl_core, jacl_varactor, jacl_bank)


def main(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for draw in CELLS:
        library = gdstk.Library("jacl", unit=1e-6, precision=1e-9)
        cell = draw(library)
        library.write_gds(folder / f"{cell.name}.gds")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/layout")
