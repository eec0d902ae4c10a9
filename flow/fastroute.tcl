# The platform takes 5% off each layer's capacity. Taking 30% spreads the
# global routes, which leaves less for the detailed router to untangle.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
