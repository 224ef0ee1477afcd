# ==============================================================================
# fastroute.tcl: global routing layers and capacity
# ==============================================================================

# Every cell pin is reached from Metal2, so the global router leaves much of
# Metal2 and Metal3 free for pin access and sends the longer routes up to
# Metal4 and Metal5. With an even 0.3 the detailed router met about twice the
# violations in its first pass and took twice the time. At 0.8 on Metal2 the
# incremental route after timing repair overflowed.
set_global_routing_layer_adjustment Metal2 0.65
set_global_routing_layer_adjustment Metal3 0.45
set_global_routing_layer_adjustment Metal4 0.2
set_global_routing_layer_adjustment Metal5 0.2
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
