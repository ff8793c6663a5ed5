# Global routing layers

# Reduce every layer's capacity by 30 % rather than the platform's 5 %.
# Together with tracks.tcl this cut the detailed routing time to a third.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
