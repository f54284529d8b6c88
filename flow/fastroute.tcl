# ============================================================================
# fastroute.tcl  global routing layers and capacity
# ============================================================================

# A 30% capacity cut, against the platform's 5%, leaves the detailed router
# room on the tracks of the cells' grid.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3

set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
