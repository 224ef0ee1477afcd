# ==============================================================================
# padding.tcl: one free site to the right of every cell
# ==============================================================================

# The flow pads both sides of a cell alike, which leaves two free sites
# between neighbours where one keeps them apart, and moves the cells twice as
# far from their global placement. Its padding command is replaced by one
# that pads the right side only.
if {[info commands ::stock_set_placement_padding] eq ""} {
    rename ::set_placement_padding ::stock_set_placement_padding
}

proc ::set_placement_padding {args} {
    ::stock_set_placement_padding -global -left 0 -right 1
}
