import re
from pathlib import Path

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3,
         "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class NetlistError(RuntimeError):
    pass


def number(text):
    """A SPICE number with its scale suffix (1.5k, 2meg, 20f); trailing units are ignored."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)", text.strip())
    if not match:
        raise NetlistError(f"not a number: {text}")
    suffix = match.group(2).lower()
    for name in ("meg", "mil", "t", "g", "k", "m", "u", "n", "p", "f"):
        if suffix.startswith(name):
            return float(match.group(1)) * SCALE[name]
    return float(match.group(1))


def logical_lines(text, keep_comments=False):
    """Lines with continuations joined and inline comments cut. Comment and blank lines are
    dropped, or kept as they stand with keep_comments."""
    lines, last = [], None
    for raw in text.splitlines():
        line = "" if raw.lstrip().startswith("*") else re.split(r"\s\$|;", raw)[0].rstrip()
        if not line.strip():
            if keep_comments:
                lines.append(raw)
            continue
        if line.lstrip().startswith("+") and last is not None:
            lines[last] += " " + line.lstrip()[1:].strip()
        else:
            last = len(lines)
            lines.append(line.strip())
    return lines


def subcircuits(text):
    """{name: (ports, default parameters, body lines)} of every subcircuit, names in lower case."""
    cells, body = {}, None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            ports = [word.lower() for word in words[2:] if "=" not in word]
            defaults = dict(word.lower().split("=", 1) for word in words[2:] if "=" in word)
            body = []
            cells[words[1].lower()] = (ports, defaults, body)
        elif keyword == ".ends":
            body = None
        elif body is not None:
            body.append(line)
    return cells


INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE | re.MULTILINE)
COSIM = re.compile(r'^(\.model\s.*ivlng.*sim_args\s*=\s*\[\s*")(/[^"]+)(")', re.IGNORECASE | re.MULTILINE)


def inline(text, base, roots):
    """The deck with every .include of a file under one of roots replaced by that file's own
    text, nested includes resolved against the including file's folder."""
    roots = [Path(root).resolve() for root in roots]

    def expand(match):
        path = (Path(base) / match.group(1).strip('"')).resolve()
        if not any(path.is_relative_to(root) for root in roots):
            return f".include {path}"
        if not path.is_file():
            raise NetlistError(f"{path} is missing")
        return inline(path.read_text(), path.parent, roots)

    return INCLUDE.sub(expand, text)


def link_cosim(text, folder):
    """ngspice lowers the case of a sim_args path, so every co-simulation that a deck names by
    its absolute path is linked into the run folder under a lower-case name."""
    count = 0

    def link(match):
        nonlocal count
        target = Path(match.group(2))
        if not target.is_file():
            raise NetlistError(f"{target} is missing")
        place = Path(folder) / f"cosim{count}.vvp"
        count += 1
        place.unlink(missing_ok=True)
        place.symlink_to(target)
        return f"{match.group(1)}./{place.name}{match.group(3)}"

    return COSIM.sub(link, text)
