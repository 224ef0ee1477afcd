# ==============================================================================
# post_cts.tcl: port budgets on the built tree
# ==============================================================================

# The stock flow reads the SDC before the tree is built, where the port
# budgets still count from the ideal clock, so it is read again here.
set ::clock_tree_built 1
uplevel #0 [list source $::env(KHUREN_SDC)]

# Timing is repaired only after global routing. A repair here works on
# placement parasitics and took 461 CPU-s, and the repair after global
# routing ended at about -2.4 ns with it or without it.
