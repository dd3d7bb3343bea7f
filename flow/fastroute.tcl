# ROUTING LAYERS
# The global router leaves 65 % of met1's tracks and half of met2's to the pins
# and the short wires between them, so that longer wires climb to met3 and met4.
set_global_routing_layer_adjustment met1 0.65
set_global_routing_layer_adjustment met2 0.5
set_global_routing_layer_adjustment met3-met5 0.2

set_routing_layers -clock $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
