# ----------------------------------------------------------------------------
# fastroute.tcl : global routing layers and capacity
# ----------------------------------------------------------------------------

# Each layer gives up 30 % of its capacity in global routing, against the platform's 5 %, to leave room
# for the detailed router
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3

set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
