# ==============================================================================
# post_cts.tcl: port budgets on the built tree, then timing repair
# ==============================================================================

# The stock flow repairs before this hook, where the port budgets still count
# from the ideal clock, so its own repair is skipped and done here instead.
set ::clock_tree_built 1
uplevel #0 [list source $::env(KHUREN_SDC)]
estimate_parasitics -placement

repair_timing_helper

set result [catch { detailed_placement } message]
if { $result != 0 } {
    error "Detailed placement after the repair failed: $message"
}
check_placement -verbose
