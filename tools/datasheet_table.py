#!/usr/bin/env python3
import argparse
import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")

# Where each bench's figures come from. The whole-circuit benches run the drawn core, varactor
# and bank from their extraction and the other blocks from their schematics.
SOURCES = {
    "normal": "extracted", "startup": "extracted", "enable": "extracted", "testmode": "extracted",
    "trim": "extracted", "frozen": "extracted", "core": "extracted",
    "model": "model", "counter": "logic bench", "flow": "routed logic",
    "bias": "schematic", "prescaler": "schematic", "buffer": "schematic", "ladder": "schematic",
    "bank": "extracted",
}


def rows(config):
    """(name, figure, limit text, unit, stretch) of every row of a configuration and its includes."""
    found = []
    data = tomllib.loads(Path(config).read_text())
    for included in [data["include"]] if isinstance(data.get("include"), str) else data.get("include", []):
        found += rows(ROOT / included)
    for row in data.get("spec", []):
        limits = []
        if "min" in row:
            limits.append(f"at least {row['min']:g}")
        if "max" in row:
            limits.append(f"at most {row['max']:g}")
        found.append((row["name"], row["figure"], " and ".join(limits), row.get("unit", ""),
                      bool(row.get("stretch"))))
    return found


def values(path):
    """{(row, where): value} of a sign-off run's values.csv."""
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"{path} is missing")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames[:3] != ["row", "where", "value"]:
            raise SystemExit(f"{path}: unexpected columns {reader.fieldnames}")
        return {(line["row"], line["where"]): line["value"] for line in reader}


def cell(text):
    try:
        return f"{float(text):.4g}"
    except ValueError:
        return text


README_START = "<!-- results: written by tools/datasheet_table.py from a sign-off run's values.csv -->"
README_END = "<!-- end of results -->"


def entries(config, run):
    """(label, source, one entry a corner, limit) of every row that the run measured."""
    measured = values(run)
    found = []
    for name, figure, limit, unit, stretch in rows(config):
        bench = figure.split(".")[0]
        where = {where: value for (row, where), value in measured.items() if row == name}
        if not where:
            continue
        samples = sorted(value for key, value in where.items() if "sample" in key)
        cells = []
        for corner in CORNERS:
            if corner in where:
                cells.append(cell(where[corner]))
                continue
            # rows with conditions of their own, such as a temperature, name them after the corner
            other = [f"{cell(value)} ({key[len(corner):].strip()})" for key, value in where.items()
                     if key.startswith(corner + " ")]
            cells.append(", ".join(other))
        if samples:
            cells[0] = f"{cell(min(samples, key=float))} to {cell(max(samples, key=float))} over {len(samples)} samples"
        label = f"{name} ({unit})" if unit else name
        found.append((label, SOURCES.get(bench, bench), cells, f"{limit} (stretch)" if stretch else limit))
    return found


def table(config, run):
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - row", "     - source"] + [f"     - {corner}" for corner in CORNERS] + ["     - limit"]
    for label, source, cells, limit in entries(config, run):
        lines += [f"   * - {label}", f"     - {source}"]
        lines += [f"     - {entry}".rstrip() for entry in cells] + [f"     - {limit}"]
    return "\n".join(lines) + "\n"


def markdown(config, run):
    lines = ["| row | source | " + " | ".join(CORNERS) + " | limit |",
             "|---|---|" + "---|" * len(CORNERS) + "---|"]
    for label, source, cells, limit in entries(config, run):
        lines.append(f"| {label} | {source} | " + " | ".join(cells) + f" | {limit} |")
    return "\n".join(lines) + "\n"


def replace_results(readme, text):
    """README.md with the text between its results markers replaced."""
    body = Path(readme).read_text()
    start, end = body.find(README_START), body.find(README_END)
    if start < 0 or end < start:
        raise SystemExit(f"{readme}: no results markers")
    return body[:start + len(README_START)] + "\n" + text + body[end:]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", help="values.csv of a sign-off run")
    parser.add_argument("--config", default=str(ROOT / "signoff" / "jacl.toml"))
    parser.add_argument("--out", type=Path)
    parser.add_argument("--readme", type=Path, help="also write the results table of this README")
    args = parser.parse_args()
    if args.readme:
        args.readme.write_text(replace_results(args.readme, markdown(args.config, args.run)))
    text = f".. generated by tools/datasheet_table.py from a sign-off run's values.csv\n\n{table(args.config, args.run)}"
    if args.out:
        args.out.write_text(text)
    else:
        print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
