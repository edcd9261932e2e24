# Global routing layers

set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3

# Leave most of Metal2 to the pins' access vias and their min-area patches. Without this, global routing puts
# half its wire on Metal2 over the cell rows, and detailed routing spends its first passes on Metal2 shorts there.
set_global_routing_layer_adjustment Metal2 0.7

set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
