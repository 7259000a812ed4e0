# GLOBAL ROUTING LAYERS
# The cells' pins are reached on met1. With one adjustment on every layer the routes put 414 mm
# of wire on met1 against 67 mm on met3, and the detailed router's first pass left 6,088 shorts
# on met1. Less met1 and met2 capacity moves the long horizontal runs up to met3. At 0.6 on met1
# the global route after timing repair overflowed (GRT-0116).
set_global_routing_layer_adjustment met1 0.5
set_global_routing_layer_adjustment met2 0.4
set_global_routing_layer_adjustment met3-$::env(MAX_ROUTING_LAYER) 0.2

set_routing_layers -clock $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
