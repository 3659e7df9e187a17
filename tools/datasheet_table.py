#!/usr/bin/env python3
import argparse
import csv
import re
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
    "bank": "extracted", "testpath": "extracted", "vctrl_step": "extracted",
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
        return f"{float(text):.5g}"
    except ValueError:
        return text


# label, bench, figures joined in one cell
FURTHER = [
    ("frequency, code 4, 0.9 V (GHz)", "normal", ["fosc_ghz"]),
    ("trimmed code and trim error at 0.9 V (MHz)", "trim", ["code", "trim_error_mhz"]),
    ("weakest and strongest Kvco step (MHz/V)", "trim", ["kvco_min_mhz_v", "kvco_max_mhz_v"]),
    ("largest band step (MHz)", "trim", ["band_step_max_mhz"]),
    ("power, test mode off (mW)", "normal", ["power_mw"]),
    ("tank swing (mVpp differential)", "normal", ["tank_vpp_mv"]),
    ("tail current (mA) and loop gain", "core", ["tail_ma", "loop_gain"]),
    ("drop left on the tail gate and tap filters in the normal window (mV)", "normal",
     ["gate_filter_mv", "tap_filter_mv"]),
    ("ladder taps VB1, VB2, VB3 (V)", "ladder", ["vb1_v", "vb2_v", "vb3_v"]),
    ("tap noise at 1 MHz, VB1, VB2, VB3 (nV/sqrt(Hz))", "ladder", ["vb1_noise_nv", "vb2_noise_nv", "vb3_noise_nv"]),
    ("ladder current (uA) and start from EN (ns)", "ladder", ["current_ua", "settle_ns"]),
    ("Kvco dip 100 ns after a control step at 0.4 and 1.4 V (%)", "vctrl_step", ["dip_400mv_pct", "dip_1400mv_pct"]),
    ("largest varactor oxide from EN (V)", "enable", ["enable_oxide_v"]),
    ("model amplitude (V peak differential) and tank resistance (ohm)", "model", ["amplitude_v", "tank_rp_ohm"]),
    ("model AM-to-FM gain at 0.4, 0.9 and 1.4 V (MHz/mA)", "model", ["amfm_400mv_mhz_ma", "amfm_900mv_mhz_ma", "amfm_1400mv_mhz_ma"]),
    ("tail current noise at 1 MHz (nA/sqrt(Hz))", "model", ["tail_noise_400mv_na"]),
    ("model against transistors at 0.4, 0.9 and 1.4 V (%)", "model", ["error_400mv_pct", "error_900mv_pct", "error_1400mv_pct"]),
]
LEVELS = ("400mv", "900mv", "1400mv")
TERMS = [("Leeson", "pn_leeson_{}_dbc"), ("tap 1", "pn_tap1_{}_dbc"), ("tap 2", "pn_tap2_{}_dbc"),
         ("tap 3", "pn_tap3_{}_dbc"), ("Rb and gates", "pn_rb_{}_dbc"),
         ("taps and Rb together", "pn_taps_rb_{}_dbc"), ("tail", "pn_tail_{}_dbc"), ("sum", "pn_{}_dbc")]
FIGURE = re.compile(r"([A-Za-z_]\w*) ?= ?([-+]?[0-9.]+(?:e[-+]?\d+)?)")


def bench_figures(folder, bench, corner):
    """Figures that one bench printed at one corner of a sign-off run's folder."""
    where = Path(folder) / bench / corner
    logs = [where / name for name in ("run.log", "post.log", "command.log") if (where / name).is_file()]
    if not logs:
        raise SystemExit(f"{where} holds no log")
    found = {}
    for log in logs:
        for line in log.read_text().splitlines():
            found.update((name, float(value)) for name, value in FIGURE.findall(line))
    return found


def further(folder):
    """(label, one cell a corner) of the FURTHER figures, blank where a corner did not run."""
    table = []
    for label, bench, names in FURTHER:
        cells = []
        for corner in CORNERS:
            try:
                found = bench_figures(folder, bench, corner)
            except SystemExit:
                cells.append("")
                continue
            missing = [name for name in names if name not in found]
            if missing:
                raise SystemExit(f"{bench} at {corner} printed no {', '.join(missing)}")
            cells.append(", ".join(f"{found[name]:.4g}" for name in names))
        table.append((label, cells))
    return table


def phase_noise_terms(folder):
    """(term, one cell a corner with its figures at 0.4, 0.9 and 1.4 V) of the model bench."""
    runs = {corner: bench_figures(folder, "model", corner) for corner in CORNERS}
    table = []
    for term, pattern in TERMS:
        cells = []
        for corner in CORNERS:
            names = [pattern.format(level) for level in LEVELS]
            missing = [name for name in names if name not in runs[corner]]
            if missing:
                raise SystemExit(f"model at {corner} printed no {', '.join(missing)}")
            cells.append(", ".join(f"{runs[corner][name]:.1f}" for name in names))
        table.append((term, cells))
    return table


def rst_table(header, body):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + body:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}".rstrip() for cell in row[1:]]
    return "\n".join(lines) + "\n"


def markdown_table(header, body):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in body]
    return "\n".join(lines) + "\n"


README_START = "<!-- results: written by tools/datasheet_table.py from a sign-off run's values.csv -->"
README_END = "<!-- end of results -->"


PENDING = ROOT / "signoff" / "pending"


def pending():
    """Rows of the configuration that stand in the pending list."""
    keys = [line.split()[0] for line in Path(PENDING).read_text().splitlines() if line.strip()]
    return {key.split(":")[2] for key in keys if key.count(":") == 2 and key.split(":")[1] == "spec"}


def entries(config, run):
    """(label, source, one entry a corner, limit) of every row that the run measured."""
    measured = values(run)
    listed = pending()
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
        note = " (stretch)" if stretch else " (pending)" if name in listed else ""
        found.append((label, SOURCES.get(bench, bench), cells, limit + note))
    return found


GENERATED = ".. generated by tools/datasheet_table.py from a sign-off run's values.csv and bench logs"
HEADER = ["row", "source", *CORNERS, "limit"]
TERMS_HEADER = ["dBc/Hz at 1 MHz, at 0.4, 0.9 and 1.4 V", *CORNERS]


def characteristics(config, run):
    return [[label, source, *cells, limit] for label, source, cells, limit in entries(config, run)]


def table(config, run):
    return rst_table(HEADER, characteristics(config, run))


def markdown(config, run):
    return markdown_table(HEADER, characteristics(config, run))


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
    parser.add_argument("--readme", type=Path, help="also write the results tables of this README")
    parser.add_argument("--further", type=Path, help="also write the further figures and the phase-noise "
                        "terms of the run's bench folders into this file")
    args = parser.parse_args()
    folder = Path(args.run).parent
    terms = [[term, *cells] for term, cells in phase_noise_terms(folder)] if args.readme or args.further else []
    if args.readme:
        text = markdown(args.config, args.run) + "\nPhase noise at 1 MHz by term (model estimate):\n\n"
        args.readme.write_text(replace_results(args.readme, text + markdown_table(TERMS_HEADER, terms)))
    if args.further:
        body = [[label, *cells] for label, cells in further(folder)]
        args.further.write_text(f"{GENERATED}\n\n{rst_table(['figure', *CORNERS], body)}\n"
                                f"Phase noise by term (model):\n\n{rst_table(TERMS_HEADER, terms)}")
    text = f"{GENERATED}\n\n{table(args.config, args.run)}"
    if args.out:
        args.out.write_text(text)
    else:
        print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
