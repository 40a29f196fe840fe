# ============================================================================
# post_cts.tcl
# Port budgets on the built tree, then timing repair
# ============================================================================

set ::clock_tree_built 1
source $::env(GIRAZ_SDC)
estimate_parasitics -placement

repair_timing_helper

set result [catch { detailed_placement } message]
if { $result != 0 } {
  error "detailed placement after timing repair failed: $message"
}
check_placement -verbose
