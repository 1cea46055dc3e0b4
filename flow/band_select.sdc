# ==============================================================================
# band_select.sdc  --  reference clock and input exceptions of band_select
# ==============================================================================

current_design band_select

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------

set clk_period 10.0
create_clock -name reference -period $clk_period [get_ports clock]
set_clock_uncertainty -setup 0.20 [get_clocks reference]
set_clock_uncertainty -hold  0.05 [get_clocks reference]

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

set inputs [all_inputs -no_clocks]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]
set_input_delay  2.0 -clock reference $inputs
set_output_delay 2.0 -clock reference [all_outputs]

# ------------------------------------------------------------------------------
# Derates
# ------------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Exceptions
# ------------------------------------------------------------------------------

# divided comes from the divider chain with no phase relation to the
# reference and feeds only the first synchroniser stage, which is allowed to
# go metastable; no setup or hold relation exists to time.
set_false_path -from [get_ports divided]

# reset_n is asserted without regard to the clock and reaches the logic only
# through its two-register release synchroniser, whose output is timed as
# recovery and removal.
set_false_path -from [get_ports reset_n]

# The counts are programmed before reset is released and stay fixed while the
# search and the lock check run.
set_false_path -from [get_ports {centre_count[*] input_count[*]}]
