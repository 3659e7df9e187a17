import re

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
