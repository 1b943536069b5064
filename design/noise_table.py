#!/usr/bin/env python3
# ==============================================================================
# noise_table.py : noise table of the datasheet from the noise bench
# ==============================================================================

import argparse
import subprocess
import sys
from pathlib import Path

import results

ROOT = Path(__file__).resolve().parent.parent
BEGIN = ".. noise: begin"
END = ".. noise: end"

# figure printed by the noise bench, label in the table
FIGURES = [
    ("trim_code",           "trim code"),
    ("fc_mhz",              "centre frequency fc (MHz)"),
    ("gain_2mhz_db",        "gain at 2.0 MHz from the source (dB)"),
    ("noise_fc_nv_rthz",    "output noise density at fc (nV/rtHz)"),
    ("noise_channel_uv",    "output noise, fc +-0.1 MHz (uV rms)"),
    ("noise_wide_uv",       "output noise, 0.3 to 6 MHz (uV rms)"),
    ("noise_in_channel_uv", "input-referred noise, fc +-0.1 MHz (uV rms)"),
    ("tone_out_mv_rms",     "200 mVpp 2.0 MHz tone at the output (mV rms)"),
    ("dynamic_range_db",    "dynamic range, tone against channel noise (dB)"),
]


def source_of(folder):
    """schematic or extracted layout, from the netlists that signoff wrote."""
    names = [path.name for path in (folder / "netlists").glob("*.spice")]
    if not names:
        raise results.ResultsError(f"{folder} holds no netlists, so the run's source is unknown")
    kinds = {name.split(".")[-2] for name in names}
    return ", ".join(sorted("extracted layout" if kind != "schematic" else kind for kind in kinds))


def read_corner(folder, corner):
    """Figures of the noise bench at one corner, or None when it printed none."""
    printed = results.bench_figures(folder / "spec")
    values = {name: value for (bench, where, name), value in printed.items()
              if bench == "noise" and where == corner and name is not None}
    return values or None, source_of(folder)


def table(found, run_name):
    corners = list(found)
    sources = sorted({source for _, source in found.values()})
    lines = [f"The table below is written by design/noise_table.py from {run_name}, on the "
             f"{' and '.join(sources)}. Every figure is a .noise estimate.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - figure"] + [f"     - {corner}" for corner in corners]
    for name, label in FIGURES:
        lines.append(f"   * - {label}")
        for corner in corners:
            values, _ = found[corner]
            if values is None:
                lines.append("     - no value")
            elif name not in values:
                lines.append("     - not printed")
            else:
                lines.append(f"     - {values[name]:.4g}")
    failed = [corner for corner, (values, _) in found.items() if values is None]
    if failed:
        lines += ["", "The noise bench printed no figures at " + ", ".join(failed) + "."]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the datasheet's noise table from noise bench runs.")
    parser.add_argument("runs", nargs="+", help="CORNER=FOLDER, the --out folder of signoff sim at that corner")
    parser.add_argument("--datasheet", help="rewrite this RST file between its noise markers (default: print)")
    parser.add_argument("--run", help="what made the runs (default: make noise at the current commit)")
    args = parser.parse_args(argv)

    run_name = args.run
    if not run_name:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                                text=True).stdout.strip() or "unknown"
        run_name = f"`make noise` at commit {commit} (signoff sim of the noise bench, one corner at a time)"

    try:
        found = {}
        for item in args.runs:
            corner, separator, folder = item.partition("=")
            if not separator or not corner or not folder:
                raise results.ResultsError(f"run {item!r} is not CORNER=FOLDER")
            found[corner] = read_corner(Path(folder), corner)
        body = table(found, run_name)
        if args.datasheet:
            path = Path(args.datasheet)
            path.write_text(results.replace_section(path.read_text(), "\n" + body + "\n", BEGIN, END))
        else:
            print(body)
    except results.ResultsError as error:
        print(f"noise_table: {error}", file=sys.stderr)
        return 1
    return 1 if any(values is None for values, _ in found.values()) else 0


if __name__ == "__main__":
    sys.exit(main())
