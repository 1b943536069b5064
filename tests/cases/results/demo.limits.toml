# ==============================================================================
# demo.limits.toml : limits of the results script's test case
# ==============================================================================

[[spec]]
name   = "ripple"
figure = "ac.ripple_db"
max    = 1
unit   = "dB"

[[spec]]
name   = "fc_error"
figure = "ac.fc_error_pct"
min    = -3
max    = 3
unit   = "%"

[[spec]]
name    = "ripple_stretch"
figure  = "ac.ripple_db"
max     = 0.2
unit    = "dB"
stretch = true
