#!/bin/bash
# ==============================================================================
# icarus.sh : runs one counter testbench under Icarus
# ==============================================================================
# usage: icarus.sh NAME TESTBENCH DONE_PATTERN FIGURE

set -u
[ $# -eq 4 ] || { echo "usage: icarus.sh NAME TESTBENCH DONE_PATTERN FIGURE" >&2; exit 2; }
name=$1 testbench=$2 done_pattern=$3 figure=$4

root=$(cd "$(dirname "$0")/.." && pwd)
if [ -n "${SIGNOFF_DIR:-}" ]; then
    work=$SIGNOFF_DIR
else
    work=$(mktemp -d)
    trap 'rm -rf "$work"' EXIT
fi

# ------------------------------------------------------------------------------
# Compile and run
# ------------------------------------------------------------------------------

iverilog -g2012 -Wall -o "$work/$name.vvp" "$root/rtl/test_counter.sv" "$root/$testbench" \
    || { echo "$name testbench did not compile" >&2; exit 1; }

vvp -n "$work/$name.vvp" > "$work/$name.log" 2>&1
status=$?
cat "$work/$name.log"

# ------------------------------------------------------------------------------
# Verdict
# ------------------------------------------------------------------------------

# A failing check still exits 0 so that the figure is judged. Only a run that
# crashed, stopped early or printed no figure exits non-zero.
if [ $status -ne 0 ]; then
    echo "vvp exited with $status" >&2
    exit 1
fi
if ! grep -Eq "$done_pattern" "$work/$name.log" || ! grep -Eq "^$figure = [0-9]+\$" "$work/$name.log"; then
    echo "no $figure figure in the $name testbench log" >&2
    exit 1
fi
