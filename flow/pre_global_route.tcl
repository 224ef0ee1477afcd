# ==============================================================================
# pre_global_route.tcl: repair, padding and incremental routes of global routing
# ==============================================================================

source [file join [file dirname [info script]] serial.tcl]
source [file join [file dirname [info script]] padding.tcl]

# ------------------------------------------------------------------------------
# Routes after repair
# ------------------------------------------------------------------------------
# The incremental route after timing repair can end in GRT-0116 although no
# layer overflows, and the same block then routes cleanly from scratch, so the
# repair leaves the router's edge usage wrong. Each incremental route of the
# stock script is therefore replaced by a full route, which takes about a
# second here and fails on any real overflow.
rename global_route stock_global_route
proc global_route {args} {
    if {"-start_incremental" in $args} {
        return
    }
    if {"-end_incremental" in $args} {
        stock_global_route {*}$::env(GLOBAL_ROUTE_ARGS)
        return
    }
    stock_global_route {*}$args
}
