# ==============================================================================
# results.py : corner table of the sign-off rows for the docs
# ==============================================================================

import argparse
import csv
import sys
from pathlib import Path

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]


def read_values(path):
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise SystemExit(f"results: cannot read {path}: {error}")
    if not rows or not {"row", "where", "value", "unit", "netlist"} <= set(rows[0]):
        raise SystemExit(f"results: {path} is not a signoff values table")
    return rows


def table(rows):
    found, units, wheres = {}, {}, []
    for row in rows:
        found.setdefault(row["row"], {})[row["where"]] = float(row["value"])
        units[row["row"]] = row["unit"]
        if row["where"] not in wheres:
            wheres.append(row["where"])
    columns = [where for where in CORNERS if where in wheres] + [where for where in wheres if where not in CORNERS]
    lines = ["| row | unit | " + " | ".join(columns) + " |", "|---|---|" + "---|" * len(columns)]
    for name, values in found.items():
        cells = [f"{values[where]:.4g}" if where in values else "" for where in columns]
        lines.append(f"| {name} | {units[name]} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="Write the corner table of a signoff run as Markdown.")
    parser.add_argument("values", help="spec/values.csv of the run")
    parser.add_argument("run", help="name of the run, printed in the heading")
    args = parser.parse_args()
    rows = read_values(args.values)
    netlists = sorted({row["netlist"] for row in rows})
    print(f"Figures of the run {args.run}, taken from its values table; netlist: {', '.join(netlists)}.\n")
    print(table(rows))


if __name__ == "__main__":
    sys.exit(main())
