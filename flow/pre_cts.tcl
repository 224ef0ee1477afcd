# ==============================================================================
# pre_cts.tcl: one thread, padding and one clock inversion for the tree
# ==============================================================================

source [file join [file dirname [info script]] serial.tcl]
source [file join [file dirname [info script]] padding.tcl]

# Every register takes the falling edge of ref_clk. The stock flow clones the
# root inverter beside each of them, which puts about 1,500 inverters under
# the tree, so the inversion is kept once at the root and the tree is built
# behind it.
proc ::repair_clock_inverters {args} {
    puts "pre_cts.tcl: clock inverters kept at the root"
}
