# ==============================================================================
# power.tcl: power of the routed logic with TRACK activity
# ==============================================================================
# Run by the flow bench as: openroad -no_init -exit -threads 1 power.tcl, with
# FLOW_RESULTS, FLOW_LIBERTY, FLOW_SDC, FLOW_VCD, FLOW_SCOPE, FLOW_ACTIVITY
# and FLOW_REPORT in the environment.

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

proc fail {text} {
    puts stderr "power.tcl: $text"
    exit 1
}

set results $::env(FLOW_RESULTS)
set report  $::env(FLOW_REPORT)
file delete -force $report

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------
read_liberty $::env(FLOW_LIBERTY)
read_db $results/6_final.odb

if {![file exists $results/6_final.spef]} {
    fail "no $results/6_final.spef"
}
read_spef $results/6_final.spef

set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

line "corner typ"
line "liberty $::env(FLOW_LIBERTY)"
line "design $results/6_final.odb"
line "parasitics $results/6_final.spef"
line "activity $::env(FLOW_VCD)"
line "scope $::env(FLOW_SCOPE)"

# ------------------------------------------------------------------------------
# Activity of the ports
# ------------------------------------------------------------------------------
# The dump is of the RTL, so only the ports keep their names in the flat
# netlist. Every port must take its activity from it, except the clock
# ports, whose activity the clocks set.
read_vcd -scope $::env(FLOW_SCOPE) $::env(FLOW_VCD)

proc origin {pin} {
    return [lindex [get_property $pin activity] 2]
}

set ports [concat [all_inputs] [all_outputs]]
set missing {}
foreach port $ports {
    if {[origin [sta::get_port_pin $port]] ni {vcd clock}} {
        lappend missing [get_full_name $port]
    }
}
if {[llength $missing]} {
    fail "[llength $missing] ports have no activity from the dump, [lindex $missing 0] first"
}

# ------------------------------------------------------------------------------
# Activity table of the RTL bits
# ------------------------------------------------------------------------------
set channel [open $::env(FLOW_ACTIVITY)]
set table [dict create]
while {[gets $channel text] >= 0} {
    if {[llength $text] != 3} {
        fail "activity line '$text' is not a name, a density and a duty"
    }
    lassign $text name density duty
    dict set table $name [list $density $duty]
}
close $channel

# The table and OpenSTA read the same dump, so they must agree on every port.
foreach port $ports {
    set name [get_full_name $port]
    if {![dict exists $table $name]} {
        fail "port $name is missing from the activity table"
    }
    set density [lindex [get_property [sta::get_port_pin $port] activity] 0]
    set expected [expr {[lindex [dict get $table $name] 0] * 1e9}]
    if {abs($density - $expected) > 1e-6 * max(abs($expected), 1e6)} {
        fail "port $name has density $density from OpenSTA and $expected from the table"
    }
}

proc plain {name} {
    return [string map {\\ {}} $name]
}

proc annotate {pin density duty} {
    set_power_activity -pins $pin -density $density -duty $duty
}

# ------------------------------------------------------------------------------
# Registers by instance name
# ------------------------------------------------------------------------------
# Synthesis names each flop after its RTL bit plus the Yosys cell type. A flop
# that resets to 1 is mapped to a reset flop between two inverters, so its Q
# holds the complement and takes the complementary duty.
proc base {bit} {
    regsub {\[[0-9]+\]$} $bit {} name
    return $name
}

set registers [all_registers -cells]
set flops [dict create]
foreach cell $registers {
    set name [plain [get_full_name $cell]]
    if {[regexp {^(.+)\$_([A-Z]+)_([NP]*)([01]?)[NP]*_$} $name -> bit type polarity value]} {
        dict lappend flops [base $bit] [list $cell $bit $value]
    }
}

# Yosys re-encodes some state machines (one-hot), and their flops keep the
# RTL name with other bits. Such a register keeps propagated activity.
set recoded {}
dict for {name members} $flops {
    foreach member $members {
        if {![dict exists $table [lindex $member 1]]} {
            lappend recoded $name
            break
        }
    }
}
foreach name $recoded {
    puts "power.tcl: $name has bits the RTL lacks, so synthesis re-encoded it and its activity is propagated"
    dict unset flops $name
}

set matched 0
foreach member [concat {*}[dict values $flops]] {
    lassign $member cell bit value
    lassign [dict get $table $bit] density duty
    set settable 0
    foreach pin [get_pins -of_objects $cell] {
        if {[get_property $pin lib_pin_name] eq "SET_B"} {
            set settable 1
        }
    }
    set inverted [expr {$value eq "1" && !$settable}]
    foreach pin [get_pins -of_objects $cell -filter "direction==output"] {
        set low [expr {[get_property $pin lib_pin_name] eq "Q_N"}]
        annotate $pin $density [expr {$inverted != $low ? 1.0 - $duty : $duty}]
    }
    incr matched
}

# ------------------------------------------------------------------------------
# Other nets by name
# ------------------------------------------------------------------------------
# A net that kept an RTL name carries that signal, so its driver takes the
# signal's activity unless the register pass has set it.
proc drivers {net} {
    set found [get_pins -quiet -of_objects $net -filter "direction==output"]
    # get_ports -of_objects answers NULL for some nets without a port.
    foreach port [get_ports -quiet -of_objects $net] {
        if {$port ne "NULL" && [get_property $port direction] eq "input"} {
            lappend found [sta::get_port_pin $port]
        }
    }
    return $found
}

set nets [get_nets *]
foreach net $nets {
    set name [plain [get_full_name $net]]
    if {![dict exists $table $name] || [base $name] in $recoded} {
        continue
    }
    lassign [dict get $table $name] density duty
    foreach pin [drivers $net] {
        if {[origin $pin] ni {vcd user}} {
            annotate $pin $density $duty
        }
    }
}

# ------------------------------------------------------------------------------
# Annotated share
# ------------------------------------------------------------------------------
# Each net counts once, by the origin of its driver's activity: annotated
# from the dump, clock, constant, or propagated through the cells.
set counts [dict create annotated 0 clock 0 constant 0 propagated 0 undriven 0]
foreach net $nets {
    set pins [drivers $net]
    if {![llength $pins]} {
        dict incr counts undriven
        continue
    }
    switch -- [origin [lindex $pins 0]] {
        vcd - user { dict incr counts annotated }
        clock      { dict incr counts clock }
        constant   { dict incr counts constant }
        default    { dict incr counts propagated }
    }
}

section "annotation"
line "ports [llength $ports]"
line "registers [llength $registers]"
line "annotated_registers $matched"
line "nets [llength $nets]"
dict for {kind count} $counts {
    line "${kind}_nets $count"
}

# ------------------------------------------------------------------------------
# Power
# ------------------------------------------------------------------------------
section "power"
report_power -digits 5 >> $report
section "end"
