# Global routing leaves most of met1 and part of met2 free, because they also carry the cells' pin access. With the
# platform's 0.2 on every layer the detailed router began with 7,414 violations, 3,840 of them met1 shorts, while
# met3 and met4 stayed below 13 % used. With met1 at 0.5 it began with 5,548 and took 20 CPU minutes for its
# first pass, with met1 at 0.7 and met2 at 0.3 with 4,318 and 14.7 minutes.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.2
set_global_routing_layer_adjustment met1 0.7
set_global_routing_layer_adjustment met2 0.3

set_routing_layers -clock $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
