# ==============================================================================
# demo.toml : configuration of the results script's test case
# ==============================================================================

include = "tests/cases/results/demo.limits.toml"

[[spec]]
name   = "own_gain"
figure = "ac.gain_db"
min    = 60
unit   = "dB"
