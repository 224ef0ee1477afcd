# ==============================================================================
# report.tcl: one-corner timing and rule report of the routed logic
# ==============================================================================
# Run by run.sh as: openroad -no_init -exit report.tcl, with FLOW_RESULTS,
# FLOW_CORNER, FLOW_LIBERTY, FLOW_SDC and FLOW_REPORT in the environment.

proc section {name} {
    upvar report report
    set channel [open $report a]
    puts $channel "==== $name"
    close $channel
}

proc line {text} {
    upvar report report
    set channel [open $report a]
    puts $channel $text
    close $channel
}

set results $::env(FLOW_RESULTS)
set report  $::env(FLOW_REPORT)
file delete -force $report

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------
read_liberty $::env(FLOW_LIBERTY)
read_db $results/6_final.odb

# Without a SPEF the timing would fall back to wire-load estimates, so its
# absence stops the report. The SDC measures the tree's arrival for its port
# budgets, so the parasitics are read first.
if {![file exists $results/6_final.spef]} {
    puts stderr "report.tcl: no $results/6_final.spef"
    exit 1
}
read_spef $results/6_final.spef

set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

line "corner $::env(FLOW_CORNER)"
line "liberty $::env(FLOW_LIBERTY)"
line "design $results/6_final.odb"
line "parasitics $results/6_final.spef"

# ------------------------------------------------------------------------------
# Paths
# ------------------------------------------------------------------------------
section "setup"
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded \
    -fields {slew cap fanout} -digits 3 >> $report
section "hold"
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded \
    -fields {slew cap fanout} -digits 3 >> $report
section "unconstrained"
check_setup -verbose -unconstrained_endpoints >> $report

# ------------------------------------------------------------------------------
# Electrical limits and antennas
# ------------------------------------------------------------------------------
section "limits"
report_check_types -max_slew -max_capacitance -max_fanout -violators -digits 3 >> $report
set antennas [check_antennas]

section "counts"
line "max_slew_violations [sta::max_slew_violation_count]"
line "max_capacitance_violations [sta::max_capacitance_violation_count]"
line "max_fanout_violations [sta::max_fanout_violation_count]"
line "antenna_violations $antennas"

# ------------------------------------------------------------------------------
# Area
# ------------------------------------------------------------------------------
set block [ord::get_db_block]
set dbu   [$block getDefUnits]
set die   [$block getDieArea]
set cell_area  0.0
set cell_count 0
foreach instance [$block getInsts] {
    set master [$instance getMaster]
    if {[$master getType] eq "CORE_SPACER"} {
        continue
    }
    set cell_area [expr {$cell_area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
    incr cell_count
}
line "die_area_um2 [format %.1f [expr {double([$die dx]) * [$die dy] / $dbu / $dbu}]]"
line "cell_area_um2 [format %.1f $cell_area]"
line "cell_count $cell_count"
section "end"
