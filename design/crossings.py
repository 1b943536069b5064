#!/usr/bin/env python3
# ==============================================================================
# crossings.py : block benches at the crossings, written to doc/
# ==============================================================================

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from datetime import datetime, timezone
from pathlib import Path

import results

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "design/crossings.toml"
CORNERS = ("x_ff_hot_low", "x_ss_bcs", "x_ff_wcs")
CORNER_TEXT = {
    "x_ff_hot_low": "ff, 1.08 V, 125 C, bcs passives",
    "x_ss_bcs": "ss, 1.08 V, -40 C, bcs passives",
    "x_ff_wcs": "ff, 1.32 V, -40 C, wcs passives",
}

# bench, forced codes (None: the bench's own code or codes), figures shown
RUNS = (
    ("integrator", (0, 31), ("dc_gain_db", "phase_error_mrad", "tail_margin_mv", "sink_margin_mv",
                             "ncas_margin_mv", "gm_100mv_ratio")),
    ("resonator", (0, 31), ("f0_mhz", "q0")),
    ("servo", (None,), ("servo_pm_deg", "servo_margin_lo_mv", "servo_margin_hi_mv", "servo_n_ratio")),
    ("oscillator", (None,), ("amp_bp1_mv", "osc_start_us", "osc_pull_pct")),
)


def run(bench, corner, code):
    tag = f"{bench}_{corner}" + ("" if code is None else f"_code{code}")
    environment = dict(os.environ)
    if code is not None:
        environment["DENFLF_CODE"] = str(code)
    done = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0",
                           "--out", f"build/crossings/{tag}"],
                          cwd=ROOT, env=environment, capture_output=True, text=True)
    text = done.stdout + done.stderr
    found = re.search(rf"(?m)^{bench} {corner}: (.*)$", text)
    if found is None or "=" not in found[1]:
        reason = found[1] if found else (text.strip().splitlines() or ["no output"])[-1]
        return tag, None, reason
    # The summary line shortens long lists and prints a repeated figure as a
    # range, so the figures are read from the bench's own log.
    shown = next(figures for name, _, figures in RUNS if name == bench)
    printed = results.bench_figures(ROOT / "build" / "crossings" / tag / "spec")
    values = {name: value for (where_bench, where, name), value in printed.items()
              if where_bench == bench and where == corner and name in shown}
    if not values:
        return tag, None, f"no figure of {', '.join(shown)} in the bench's log"
    return tag, values, ""


def table(bench, codes, figures, results):
    lines = [f"The table below gives the {bench} bench at each crossing.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - crossing", "     - code"] + [f"     - {name}" for name in figures]
    for corner in CORNERS:
        for code in codes:
            tag = f"{bench}_{corner}" + ("" if code is None else f"_code{code}")
            values, reason = results[tag]
            lines.append(f"   * - {corner}")
            lines.append(f"     - {'own' if code is None else code}")
            if values is None:
                lines.append(f"     - failed: {reason[:150]}")
                lines += ["     -"] * (len(figures) - 1)
            else:
                lines += [f"     - {values[name]:.4g}" if name in values else "     - not printed"
                          for name in figures]
    return lines + [""]


def main():
    parser = argparse.ArgumentParser(description="Run the block benches at the crossings.")
    parser.add_argument("--out", default="doc/crossings.rst", help="document to write")
    parser.add_argument("--jobs", type=int, default=2, help="benches at once")
    args = parser.parse_args()

    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    jobs = [(bench, corner, code) for bench, codes, _ in RUNS for corner in CORNERS for code in codes]
    with ThreadPoolExecutor(args.jobs) as pool:
        done = list(pool.map(lambda job: run(*job), jobs))
    results = {tag: (values, reason) for tag, values, reason in done}

    stamp = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    lines = ["=======================", "denflf crossing runs", "=======================", "",
             "1 Runs", "======", "",
             f"Written by design/crossings.py (make crossings) on {stamp} at commit {commit}, from "
             "`signoff sim design/crossings.toml` on the schematic. The crossings are listed below. "
             "The integrator and resonator benches are forced to codes 0 and 31; the servo bench "
             "covers codes 0, 16 and 31 itself and the oscillator bench runs at code 16.", ""]
    lines += [f"- {corner}: {text}" for corner, text in CORNER_TEXT.items()] + [""]
    lines += ["2 Results", "=========", ""]
    for bench, codes, figures in RUNS:
        lines += table(bench, codes, figures, results)
    failed = [tag for tag, (values, _) in results.items() if values is None]
    lines += ["3 Failures", "==========", "",
              ("Every run printed its figures." if not failed else
               "These runs printed no figures: " + ", ".join(failed) + "."), ""]
    (ROOT / args.out).write_text("\n".join(lines))
    print(f"crossings: wrote {args.out}, {len(failed)} of {len(jobs)} runs failed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
