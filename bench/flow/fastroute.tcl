# ------------------------------------------------------------------------------------------------
# fastroute.tcl: global routing layers and capacity
# ------------------------------------------------------------------------------------------------
# A third of each layer's capacity is held back, so that detailed routing converges in few
# iterations on the denser tracks of make_tracks.tcl.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)

# Metal2 and Metal3 carry the cells' pins and most short wires: more is held back there, so
# that global routing moves longer wires up to Metal4 and Metal5.
set_global_routing_layer_adjustment Metal2 0.5
set_global_routing_layer_adjustment Metal3 0.4
set_global_routing_layer_adjustment Metal4 0.2
set_global_routing_layer_adjustment Metal5 0.2
