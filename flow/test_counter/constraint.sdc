# ==============================================================================
# constraint.sdc : timing constraints of the test counter
# ==============================================================================

current_design test_counter

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------

set clk_period 62.5
set io_fraction 0.2

create_clock -name clk_ref -period $clk_period [get_ports clk_ref]
set_clock_uncertainty -setup 0.25 [get_clocks clk_ref]
set_clock_uncertainty -hold  0.05 [get_clocks clk_ref]

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

set inputs  [all_inputs -no_clocks]
set outputs [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_load 0.010 $outputs

set_input_delay  [expr {$clk_period * $io_fraction}] -clock clk_ref $inputs
set_output_delay [expr {$clk_period * $io_fraction}] -clock clk_ref $outputs

# ------------------------------------------------------------------------------
# Derate
# ------------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05
