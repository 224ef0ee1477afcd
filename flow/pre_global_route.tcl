# ==============================================================================
# pre_global_route.tcl: serial repair and cell padding for global routing
# ==============================================================================

source [file join [file dirname [info script]] serial.tcl]
source [file join [file dirname [info script]] padding.tcl]
