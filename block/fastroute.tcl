# Global routing layers and capacity
# The platform's 5% capacity reduction leaves the detailed router hundreds of shorts to repair around the
# dense bit-cell pins, so a third of each layer is held back instead.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.30
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
