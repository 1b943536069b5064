#!/bin/bash
# ==============================================================================
# run.sh : test counter reset test under Icarus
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

iverilog -g2012 -Wall -o "$work/reset_tb.vvp" \
    "$root/rtl/test_counter.sv" "$root/tests/reset/reset_tb.sv" \
    || { echo "reset testbench did not compile" >&2; exit 1; }

vvp -n "$work/reset_tb.vvp" > "$work/reset_tb.log" 2>&1
status=$?
cat "$work/reset_tb.log"

# ------------------------------------------------------------------------------
# Verdict
# ------------------------------------------------------------------------------

# Unknown outputs still exit 0 so that the figure is judged. Only a run that
# crashed, stopped early or printed no figure exits non-zero.
if [ $status -ne 0 ]; then
    echo "vvp exited with $status" >&2
    exit 1
fi
if ! grep -Eq '^# 5 samples$' "$work/reset_tb.log" \
   || ! grep -Eq '^unknown_outputs = [0-9]+$' "$work/reset_tb.log"; then
    echo "no unknown_outputs figure in the testbench log" >&2
    exit 1
fi
