#!/bin/bash
# ==============================================================================
# run.sh : counter testbench under Icarus
# ==============================================================================
exec "$(dirname "$0")/../icarus.sh" counter_tb tests/counter/test_counter_tb.sv '^# [1-9][0-9]* checks$' failures
