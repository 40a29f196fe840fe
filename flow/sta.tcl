# ============================================================================
# sta.tcl
# Final timing and electrical checks at one corner
# ============================================================================

# GIRAZ_CORNER, GIRAZ_LIB, GIRAZ_ODB, GIRAZ_SPEF, GIRAZ_SDC and GIRAZ_REPORT
# come from run.sh.
set corner $::env(GIRAZ_CORNER)
set report $::env(GIRAZ_REPORT)

read_db      $::env(GIRAZ_ODB)
read_liberty $::env(GIRAZ_LIB)
read_spef    $::env(GIRAZ_SPEF)

set ::clock_tree_built 1
source $::env(GIRAZ_SDC)
set_propagated_clock [all_clocks]

# ---- derate -----------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---- paths ------------------------------------------------------------------------
check_setup -verbose
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -fields {slew cap fanout}
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -fields {slew cap fanout}
report_check_types -max_slew -max_capacitance -max_fanout -violators

# ---- figures ----------------------------------------------------------------------
# An unconstrained design gives an infinite slack, which the reader refuses.
set out [open $report w]
puts $out "corner $corner"
puts $out "setup_slack_ns [sta::time_sta_ui [sta::worst_slack_cmd max]]"
puts $out "hold_slack_ns [sta::time_sta_ui [sta::worst_slack_cmd min]]"
puts $out "setup_endpoints_failing [sta::endpoint_violation_count max]"
puts $out "hold_endpoints_failing [sta::endpoint_violation_count min]"
puts $out "max_slew_violations [sta::max_slew_violation_count]"
puts $out "max_capacitance_violations [sta::max_capacitance_violation_count]"
puts $out "max_fanout_violations [sta::max_fanout_violation_count]"
if { [info exists ::env(GIRAZ_ANTENNA)] } {
  puts $out "antenna_violations [check_antennas -report_file $::env(GIRAZ_ANTENNA)]"
}
puts $out "end"
close $out
