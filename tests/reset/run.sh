#!/bin/bash
# ==============================================================================
# run.sh : test counter reset test under Icarus
# ==============================================================================
exec "$(dirname "$0")/../icarus.sh" reset_tb tests/reset/reset_tb.sv '^# 5 samples$' unknown_outputs
