# ------------------------------------------------------------------------------------------------
# fastroute.tcl: global routing layers and capacity
# ------------------------------------------------------------------------------------------------
# A third of each layer's capacity is held back, so that detailed routing converges in few
# iterations on the denser tracks of make_tracks.tcl.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
