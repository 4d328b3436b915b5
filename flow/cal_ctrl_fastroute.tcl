# =============================================================================
# cal_ctrl_fastroute.tcl  global routing layers and capacity
# =============================================================================

# Each routing layer keeps 30 % of its tracks in reserve, which leaves the
# detailed router room on the denser track grid.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3

set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
