#!/usr/bin/env python3
# ==============================================================================
# results.py : results tables of the README and datasheet
# ==============================================================================

import argparse
import csv
import json
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
BEGIN = "<!-- results: begin -->"
END = "<!-- results: end -->"
SHEET_BEGIN = ".. results: begin"
SHEET_END = ".. results: end"

# bench figures shown beside the rows: bench, figure, label
FIGURES = [
    ("ac", "trim_code", "trim code"),
    ("ac", "fc_mhz", "centre frequency (MHz)"),
    ("ac", "q0_2", "Q0 of biquad 2 in place"),
    ("ac", "q0_3", "Q0 of biquad 3 in place"),
    ("thd", "gain_db", "gain of the 2.0 MHz tone (dB)"),
    ("integrator", "gm_100mv_ratio", "integrator Gm at 100 mV over small-signal Gm"),
    ("integrator", "sink_margin_mv", "folding sink VDS margin (mV)"),
    ("integrator", "tail_margin_mv", "tail VDS margin (mV)"),
    ("servo", "servo_step_ratio", "servo current step a code"),
    ("oscillator", "amp_bp1_mv", "test oscillation at BP1, biquad 1 alone (mV peak)"),
    ("oscillator", "osc_start_us", "test oscillation start, biquad 1 alone (us)"),
    ("resonator", "f0_mhz", "f0 of the biquad alone (MHz)"),
    ("testmode", "count", "test count, en first"),
    ("startup", "bias_start_us", "bias start (us)"),
]
MISMATCH = [("ac", "ripple_db", "ripple (dB)"), ("ac", "f0_spread_pct", "f0 spread of the biquads (%)")]
SOURCE = {"schematic": "schematic", "layout": "extracted layout", "configured": "RTL"}
STATUS = {"pass": "met", "fail": "missed", "error": "no value", "n/a": "not judged"}
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


class ResultsError(Exception):
    pass


# ------------------------------------------------------------------------------
# Reading a run
# ------------------------------------------------------------------------------

def read_json(path):
    try:
        report = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise ResultsError(f"cannot read {path}: {error}") from None
    if not isinstance(report, dict) or "verdict" not in report or "spec" not in report.get("checks", {}):
        raise ResultsError(f"{path} is not a signoff report with a spec check")
    return report


def read_values(path):
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise ResultsError(f"cannot read {path}: {error}") from None
    if not rows or not {"row", "where", "value", "unit", "netlist"} <= set(rows[0]):
        raise ResultsError(f"{path} is not a signoff values table")
    for row in rows:
        try:
            row["value"] = float(row["value"])
        except (TypeError, ValueError):
            raise ResultsError(f"{path}: value {row['value']!r} of {row['row']} is not a number") from None
        if not math.isfinite(row["value"]):
            raise ResultsError(f"{path}: value of {row['row']} at {row['where']} is not finite")
    return rows


def read_limits(config):
    """Every [[spec]] of a configuration by name, those of its includes first."""
    path = Path(config)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ResultsError(f"cannot read {path}: {error}") from None
    includes = data.get("include", [])
    limits = {}
    for name in [includes] if isinstance(includes, str) else includes:
        limits |= read_limits(ROOT / name)
    for spec in data.get("spec", []):
        limits[spec["name"]] = spec
    return limits


def bench_figures(folder):
    """Figures that each bench printed, by (bench, where, figure).

    Every run folder gets an entry (bench, where, None), so a run that
    printed nothing still shows.
    """
    found = {(run.parent.name, run.name, None): None for run in Path(folder).glob("*/*") if run.is_dir()}
    for log in sorted(Path(folder).glob("*/*/*.log")):
        if log.name not in ("command.log", "run.log"):
            continue
        bench, where = log.parent.parent.name, log.parent.name
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE_LINE.match(line)
            if match:
                found[(bench, where, match[1])] = float(match[2])
    return found


def read_run(folder, config=None):
    folder = Path(folder)
    report = read_json(folder / "report.json")
    name = report.get("name") or folder.name
    config = Path(config) if config else ROOT / "signoff" / f"{name}.toml"
    return {
        "name": name,
        "verdict": report["verdict"],
        "items": {item["name"]: item for item in report["checks"]["spec"].get("items", [])},
        "notes": report["checks"]["spec"].get("notes", []),
        "values": read_values(folder / "spec" / "values.csv"),
        "limits": read_limits(config),
        "figures": bench_figures(folder / "spec"),
    }


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def number(value):
    return f"{value:.4g}"


def limit_text(spec):
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    if "min" in spec and "max" in spec:
        return f"{number(spec['min'])} to {number(spec['max'])}{unit}"
    if "min" in spec:
        return f"at least {number(spec['min'])}{unit}"
    if "max" in spec:
        return f"at most {number(spec['max'])}{unit}"
    return ""


def status_text(item, spec, notes=()):
    if item is None:
        # stretch rows gate nothing, and the report gives them as notes
        for note in notes:
            match = re.match(rf"stretch row {re.escape(spec['name'])}, (met|missed)\b", note)
            if match:
                return f"{match[1]} (stretch)"
        return "not run"
    text = STATUS.get(item["status"], item["status"])
    if spec.get("stretch"):
        text += " (stretch)"
    if item.get("pending"):
        text += ", pending"
    return text


def row_table(run):
    by_row = {}
    for row in run["values"]:
        by_row.setdefault(row["row"], {})[row["where"]] = row
    corners = [where for where in CORNERS if any(where in cells for cells in by_row.values())]
    lines = ["| row | limit | " + " | ".join(corners) + " | from | status |",
             "|---|---|" + "---|" * len(corners) + "---|---|"]
    for name, spec in run["limits"].items():
        cells = by_row.get(name, {})
        values = [number(cells[where]["value"]) if where in cells else "" for where in corners]
        sources = sorted({SOURCE.get(cell["netlist"], cell["netlist"]) for cell in cells.values()})
        lines.append(f"| {name} | {limit_text(spec)} | " + " | ".join(values) +
                     f" | {', '.join(sources)} | {status_text(run['items'].get(name), spec, run['notes'])} |")
    return lines


def figure_table(runs):
    figures = {}
    for run in runs:
        figures |= run["figures"]
    lines = ["| bench | figure | " + " | ".join(CORNERS) + " |", "|---|---|" + "---|" * len(CORNERS)]
    for bench, figure, label in FIGURES:
        values = [figures.get((bench, where, figure)) for where in CORNERS]
        if all(value is None for value in values):
            continue
        lines.append(f"| {bench} | {label} | " +
                     " | ".join("" if value is None else number(value) for value in values) + " |")
    return lines


def mismatch_table(runs):
    figures = {}
    for run in runs:
        figures |= run["figures"]
    samples = sorted({where for (bench, where, _) in figures
                      if bench == MISMATCH[0][0] and where.startswith("tt_sample_")},
                     key=lambda where: int(where.rsplit("_", 1)[1]))
    if not samples:
        return []
    lines = ["| figure | " + " | ".join(where.rsplit("_", 1)[1] for where in samples) + " |",
             "|---|" + "---|" * len(samples)]
    for bench, figure, label in MISMATCH:
        values = [figures.get((bench, where, figure)) for where in samples]
        lines.append(f"| {label} | " + " | ".join("no value" if value is None else number(value)
                                                  for value in values) + " |")
    return lines


def margin(spec, value):
    """Room left inside the limit, negative outside it; the nearer bound counts."""
    room = []
    if "min" in spec:
        room.append(value - spec["min"])
    if "max" in spec:
        room.append(spec["max"] - value)
    if not room:
        raise ResultsError(f"row {spec['name']} has no bound")
    return min(room)


def worst_margin(spec, cells):
    """(where, margin) of the corner with the least room, or None without values."""
    if not cells:
        return None
    where = min(cells, key=lambda where: margin(spec, cells[where]["value"]))
    return where, margin(spec, cells[where]["value"])


def sheet_table(run):
    """The rows of one run as an RST list-table, with the worst margin."""
    by_row = {}
    for row in run["values"]:
        by_row.setdefault(row["row"], {})[row["where"]] = row
    corners = [where for where in CORNERS if any(where in cells for cells in by_row.values())]
    header = ["row", "limit", *corners, "worst margin", "from", "status"]
    lines = [".. list-table::", "   :header-rows: 1", ""]
    body = [header]
    for name, spec in run["limits"].items():
        cells = by_row.get(name, {})
        worst = worst_margin(spec, cells)
        sources = sorted({SOURCE.get(cell["netlist"], cell["netlist"]) for cell in cells.values()})
        body.append([name, limit_text(spec),
                     *(number(cells[where]["value"]) if where in cells else "" for where in corners),
                     "" if worst is None else f"{number(worst[1])} ({worst[0]})",
                     ", ".join(sources), status_text(run["items"].get(name), spec, run["notes"])])
    for cells in body:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" if cell else "     -" for cell in cells[1:]]
    return lines


def sheet(runs, run_name):
    lines = [f"The tables below are written by design/results.py from {run_name}. The worst "
             "margin is the room left inside the limit at the corner nearest to it, negative "
             "where the row is missed.", ""]
    for run in runs:
        lines += [f"The rows of {run['name']} (verdict {run['verdict']}) are these.", ""]
        lines += sheet_table(run) + [""]
    return "\n".join(lines)


def document(runs, run_name):
    lines = [f"The tables below are written by design/results.py from {run_name}. The column 'from' "
             "says whether a row was judged on the schematic or on the extracted layout.", ""]
    for run in runs:
        lines += [f"The rows of {run['name']} (verdict {run['verdict']}) are these.", ""]
        lines += row_table(run) + [""]
    table = figure_table(runs)
    if len(table) > 2:
        lines += ["The benches also print the figures below, on the same netlists.", ""] + table + [""]
    table = mismatch_table(runs)
    if table:
        lines += ["The mismatch samples at tt, by fixed seed, give the figures below.", ""] + table + [""]
    return "\n".join(lines)


def replace_section(text, body, begin=BEGIN, end=END):
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise ResultsError(f"the file needs one '{begin}' line before one '{end}' line")
    head, rest = text.split(begin, 1)
    _, tail = rest.split(end, 1)
    return f"{head}{begin}\n{body}\n{end}{tail}"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the README's results tables from signoff runs.")
    parser.add_argument("runs", nargs="+", help="run folders, build/signoff/NAME")
    parser.add_argument("--run", required=True, help="what made the runs, e.g. 'the CI run of commit abc1234'")
    parser.add_argument("--readme", help="rewrite this file between its results markers (default: print)")
    parser.add_argument("--datasheet", help="rewrite this RST file between its results markers as well")
    args = parser.parse_args(argv)
    try:
        runs = [read_run(folder) for folder in args.runs]
        body = document(runs, args.run)
        if args.readme:
            path = Path(args.readme)
            path.write_text(replace_section(path.read_text(), body))
        else:
            print(body)
        if args.datasheet:
            path = Path(args.datasheet)
            path.write_text(replace_section(path.read_text(), "\n" + sheet(runs, args.run), SHEET_BEGIN, SHEET_END))
    except ResultsError as error:
        print(f"results: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
