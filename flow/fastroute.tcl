set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
# Metal2 is kept mostly for pin access, since long Metal2 runs over the rows block the
# Via1 pads of the pins below them
set_global_routing_layer_adjustment Metal2 0.8
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
