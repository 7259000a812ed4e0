# GLOBAL ROUTING LAYERS
# Less capacity on each layer than the platform's 0.2 spreads the global routes, so the detailed
# router starts from fewer shorts on met1 and converges in fewer passes.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.4

set_routing_layers -clock $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
