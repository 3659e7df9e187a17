#!/usr/bin/env python3
import argparse
import sys
from collections import defaultdict
from pathlib import Path

# Magic writes every finger as its own MOS instance, which makes a whole-circuit transient
# tens of times slower. Fingers in parallel are folded back into the schematic's own
# instances (same names, widths and finger numbers), because the kit's models put a fixed
# body network on every instance and the benches probe devices by name. Every parasitic
# capacitor is kept as extracted.

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from jacl.netlist import NetlistError, logical_lines, number, subcircuits  # noqa: E402

DIFFUSION = ("ad", "as", "pd", "ps")
TOLERANCE = 0.01


class MergeError(NetlistError):
    pass


def parse_mos(line):
    """Instance name, nets (d g s b), model and parameters of a MOS subcircuit call, or None."""
    words = line.split()
    if not words or words[0][0].upper() != "X":
        return None
    positional = [word for word in words[1:] if "=" not in word]
    if len(positional) != 5 or "fet" not in positional[4]:
        return None
    parameters = {key.lower(): value for key, value in
                  (word.split("=", 1) for word in words[1:] if "=" in word)}
    return words[0], [net.lower() for net in positional[:4]], positional[4], parameters


def group_key(nets, model, length):
    drain, gate, source, body = nets
    return (model, gate, body, tuple(sorted((drain, source))), round(length, 4))


def value(text, scope):
    """A number, or a {braced} expression over the subcircuit's parameters."""
    if text.startswith("{") and text.endswith("}"):
        try:
            return float(eval(text[1:-1], {"__builtins__": {}}, scope))
        except Exception as error:
            raise MergeError(f"cannot evaluate {text}: {error}") from None
    return number(text)


def flat_mos(cells, cell, nets, scope, prefix):
    """Name, nets, model and evaluated parameters of every MOS under the cell, named as Magic
    names them (x1/n is x1_n)."""
    ports, defaults, body = cells[cell]
    scope = {**{name: value(text, scope) for name, text in defaults.items()}, **scope}
    for line in body:
        words = line.split()
        if words[0].lower() == ".param":
            scope.update((name, value(text, scope)) for name, text in
                         (word.lower().split("=", 1) for word in words[1:]))
            continue
        device = parse_mos(line)
        if device:
            name, pins, model, parameters = device
            yield (prefix + name.lower(), [nets.get(pin, prefix + pin) for pin in pins], model,
                   {name: value(text, scope) for name, text in parameters.items()})
            continue
        positional = [word.lower() for word in words[1:] if "=" not in word]
        if words[0][0].upper() == "X" and positional and positional[-1] in cells:
            inner = cells[positional[-1]]
            given = {name: value(text, scope) for name, text in
                     (word.lower().split("=", 1) for word in words[1:] if "=" in word)}
            mapping = {port: nets.get(net, prefix + net) for port, net in zip(inner[0], positional[:-1])}
            yield from flat_mos(cells, positional[-1], mapping, given, prefix + words[0].lower() + "_")


def schematic_groups(text, cell):
    """Parallel MOS groups of the schematic subcircuit, its subcircuits flattened:
    key -> list of (name, width, fingers)."""
    cells = subcircuits(text)
    groups = defaultdict(list)
    if cell in cells:
        top = {port: port for port in cells[cell][0]}
        for name, nets, model, parameters in flat_mos(cells, cell, top, {}, ""):
            groups[group_key(nets, model, parameters["l"])].append(
                (name, parameters["w"], int(parameters.get("nf", 1))))
    if not groups:
        raise MergeError(f"no MOS instance of {cell} in the schematic")
    return groups


def merge(extracted, schematic, cell):
    """Extracted netlist text with parallel fingers folded into the schematic's instances."""
    wanted = schematic_groups(schematic, cell)
    fingers, kept = defaultdict(list), []
    for line in logical_lines(extracted, keep_comments=True):
        device = parse_mos(line)
        if device is None:
            kept.append(line)
            continue
        _, nets, model, parameters = device
        key = group_key(nets, model, number(parameters["l"]))
        if key not in wanted:
            kept.append(line)          # dummies and devices the schematic does not hold
            continue
        fingers[key].append(parameters)

    missing = [key for key in wanted if key not in fingers]
    if missing:
        raise MergeError(f"no extracted fingers for {missing}")
    merged = []
    for key, devices in sorted(fingers.items()):
        model, gate, body, (drain, source), length = key
        total = sum(number(p["w"]) for p in devices)
        instances = wanted[key]
        expected = sum(width for _, width, _ in instances)
        if abs(total - expected) > TOLERANCE * expected:
            raise MergeError(f"{model} on {gate}: {total:g} um extracted against {expected:g} um")
        if sum(count for _, _, count in instances) != len(devices):
            raise MergeError(f"{model} on {gate}: {len(devices)} fingers extracted against "
                             f"{sum(count for _, _, count in instances)}")
        sums = {name: sum(number(p.get(name, "0")) for p in devices) for name in DIFFUSION}
        for name, width, count in instances:
            share = width / expected
            diffusion = " ".join(f"{item}={sums[item] * share:.6g}" for item in DIFFUSION)
            merged.append(f"{name} {drain} {gate} {source} {body} {model} "
                          f"w={width:g} l={length:g} nf={count} {diffusion}")

    out, placed = [], False
    for line in kept:
        out.append(line)
        if not placed and line.split() and line.split()[0].lower() == ".subckt":
            out += merged
            placed = True
    if not placed:
        raise MergeError("no .subckt line in the extracted netlist")
    return "\n".join(out) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--extracted", type=Path, default=ROOT / "build" / "extracted")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "merged")
    args = parser.parse_args()
    main_for(args.cells, args.extracted, args.out)
    return 0


def main_for(cells, extracted, out):
    out.mkdir(parents=True, exist_ok=True)
    for cell in cells:
        source = extracted / f"{cell}.spice"
        if not source.is_file():
            raise MergeError(f"{source} is missing")
        schematic = (ROOT / "circuit" / f"{cell}.spice").read_text()
        (out / f"{cell}.spice").write_text(merge(source.read_text(), schematic, cell))


if __name__ == "__main__":
    sys.exit(main())
