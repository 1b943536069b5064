# ==============================================================================
# sta.tcl : worst slack of the routed counter at one corner
# ==============================================================================

read_liberty $::env(FLOW_LIBERTY)
read_db      $::env(FLOW_ODB)
read_sdc     $::env(FLOW_SDC)
read_spef    $::env(FLOW_SPEF)

set_propagated_clock [all_clocks]

# Derate set again after the SDC, so the figure never depends on the SDC
# keeping it.
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Paths
# ------------------------------------------------------------------------------

report_checks -path_delay max -format full_clock_expanded -fields {slew cap} -digits 4
report_checks -path_delay min -format full_clock_expanded -fields {slew cap} -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
