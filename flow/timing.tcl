# ==============================================================================
# timing.tcl  --  routed band_select at one corner in OpenSTA
# ==============================================================================

foreach name {TIMING_ODB TIMING_SPEF TIMING_SDC TIMING_LIBERTY} {
  if { ![info exists ::env($name)] || ![file exists $::env($name)] } {
    puts stderr "timing: missing $name"
    exit 1
  }
}

read_liberty $::env(TIMING_LIBERTY)
read_db $::env(TIMING_ODB)
read_sdc $::env(TIMING_SDC)
read_spef $::env(TIMING_SPEF)
set_propagated_clock [all_clocks]

# Restated after the SDC, so that the figures hold the derate whatever the SDC sets.
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

report_checks -path_delay max -group_path_count 3 -format full_clock_expanded
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded
report_check_types -max_slew -max_capacitance -max_fanout -violators
check_setup -verbose

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
