#!/bin/bash
# ==============================================================================
# run.sh : counter testbench under Icarus
# ==============================================================================

set -u

root=$(cd "$(dirname "$0")/../.." && pwd)
if [ -n "${SIGNOFF_DIR:-}" ]; then
    work=$SIGNOFF_DIR
else
    work=$(mktemp -d)
    trap 'rm -rf "$work"' EXIT
fi

# ------------------------------------------------------------------------------
# Compile and run
# ------------------------------------------------------------------------------

iverilog -g2012 -Wall -o "$work/counter_tb.vvp" \
    "$root/rtl/test_counter.sv" "$root/tests/counter/test_counter_tb.sv" \
    || { echo "counter testbench did not compile" >&2; exit 1; }

vvp -n "$work/counter_tb.vvp" > "$work/counter_tb.log" 2>&1
status=$?
cat "$work/counter_tb.log"

# ------------------------------------------------------------------------------
# Verdict
# ------------------------------------------------------------------------------

# A failing check still exits 0 so that the figure is judged. Only a run that
# crashed, stopped early or printed no figure exits non-zero.
if [ $status -ne 0 ]; then
    echo "vvp exited with $status" >&2
    exit 1
fi
if ! grep -Eq '^# [1-9][0-9]* checks$' "$work/counter_tb.log" \
   || ! grep -Eq '^failures = [0-9]+$' "$work/counter_tb.log"; then
    echo "no failures figure in the testbench log" >&2
    exit 1
fi
