#!/usr/bin/env python3
# ==============================================================================
# run_flow.py : OpenROAD flow of the test counter
# ==============================================================================

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
CONFIG = ROOT / "flow" / "test_counter" / "config.mk"
SDC = ROOT / "flow" / "test_counter" / "constraint.sdc"
STA_TCL = ROOT / "flow" / "sta.tcl"
PLATFORM = "ihp-sg13g2"
DESIGN = "test_counter"
VARIANT = "base"

LIBERTY = {
    "slow": FLOW_HOME / "platforms" / PLATFORM / "lib" / "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": FLOW_HOME / "platforms" / PLATFORM / "lib" / "sg13g2_stdcell_fast_1p32V_m40C.lib",
}


class FlowError(Exception):
    pass


# ------------------------------------------------------------------------------
# Report parsing
# ------------------------------------------------------------------------------

VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$")
WORST_SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$")


def route_violations(text):
    # The router logs a count after every pass, and again after each antenna
    # repair, so only the last one describes the final layout.
    count = None
    complete = False
    for line in text.splitlines():
        match = VIOLATIONS.search(line)
        if match:
            count = match.group(1)
            complete = False
        elif "DRT-0198" in line:
            complete = True
    if count is None:
        raise FlowError("no violation count in the detailed route log")
    if not complete:
        raise FlowError("detailed routing did not complete after its last count")
    if not count.isdigit():
        raise FlowError(f"unreadable violation count '{count}'")
    return int(count)


def worst_slacks(text):
    slacks = {}
    for line in text.splitlines():
        match = WORST_SLACK.match(line.strip())
        if not match:
            continue
        kind, value = match.groups()
        if kind in slacks:
            raise FlowError(f"worst {kind} slack reported twice")
        try:
            number = float(value)
        except ValueError:
            raise FlowError(f"unreadable worst {kind} slack '{value}'") from None
        if number != number or abs(number) == float("inf"):
            raise FlowError(f"worst {kind} slack is {value}, so no path is timed")
        slacks[kind] = number
    for kind in ("max", "min"):
        if kind not in slacks:
            raise FlowError(f"no worst {kind} slack in the timing report")
    return slacks["max"], slacks["min"]


# ------------------------------------------------------------------------------
# Tools
# ------------------------------------------------------------------------------

def run_logged(command, log, env=None):
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=env)
    if result.returncode != 0:
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log}")


def run_orfs(work, threads):
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    command = [
        "make", "-C", str(FLOW_HOME),
        f"DESIGN_CONFIG={CONFIG}",
        f"WORK_HOME={work}",
        f"NUM_CORES={threads}",
    ]
    run_logged(command, work / "make.log")


def run_sta(work, corner, threads):
    results = work / "results" / PLATFORM / DESIGN / VARIANT
    env = dict(os.environ)
    env.update(
        FLOW_LIBERTY=str(LIBERTY[corner]),
        FLOW_ODB=str(results / "6_final.odb"),
        FLOW_SPEF=str(results / "6_final.spef"),
        FLOW_SDC=str(SDC),
    )
    for name in ("FLOW_ODB", "FLOW_SPEF"):
        if not Path(env[name]).is_file():
            raise FlowError(f"missing {env[name]}")
    log = work / f"sta_{corner}.log"
    command = ["openroad", "-no_init", "-no_splash", "-threads", str(threads), "-exit", str(STA_TCL)]
    run_logged(command, log, env)
    text = log.read_text()
    if re.search(r"^\[?(ERROR|Error)", text, re.MULTILINE):
        raise FlowError(f"OpenROAD reported an error, see {log}")
    return worst_slacks(text)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="route the test counter and time it at the slow and fast corners")
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "flow")
    parser.add_argument("--threads", type=int, default=2)
    parser.add_argument("--reuse", action="store_true", help="time the last routed layout without running the flow")
    args = parser.parse_args()
    work = args.work.resolve()

    try:
        if not args.reuse:
            run_orfs(work, args.threads)

        route_log = work / "logs" / PLATFORM / DESIGN / VARIANT / "5_2_route.log"
        if not route_log.is_file():
            raise FlowError(f"missing {route_log}")
        figures = {"route_violations": route_violations(route_log.read_text())}

        for corner in ("slow", "fast"):
            setup, hold = run_sta(work, corner, args.threads)
            figures[f"setup_slack_{corner}_ns"] = setup
            figures[f"hold_slack_{corner}_ns"] = hold
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:g}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
