# ------------------------------------------------------------------------------
# timing.tcl: routed sequencer timed at one corner
# ------------------------------------------------------------------------------

foreach name {LIBERTY ODB SPEF SDC} {
  if { ![info exists ::env($name)] || ![file readable $::env($name)] } {
    puts stderr "timing.tcl: $name is not set or not readable"
    exit 1
  }
}

# ---- Design and parasitics --------------------------------------------------------
read_liberty $::env(LIBERTY)
read_db      $::env(ODB)
read_sdc     $::env(SDC)
read_spef    $::env(SPEF)
set_propagated_clock [all_clocks]
report_parasitic_annotation

# ---- Derate ------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---- Constraints -------------------------------------------------------------------
# Anything printed between the markers is a hole in the constraints.
puts "check_setup begin"
check_setup -verbose
puts "check_setup end"

# ---- Paths -------------------------------------------------------------------------
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4

# ---- Figures -----------------------------------------------------------------------
# Fill cells carry no logic and are not counted.
set cells 0
foreach instance [[ord::get_db_block] getInsts] {
  if { ![[$instance getMaster] isFiller] } {
    incr cells
  }
}
puts "cells $cells"
puts "setup_slack [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "hold_slack [sta::format_time [sta::worst_slack_cmd min] 4]"
