# Global routing (FASTROUTE_TCL): signal layers as the platform sets them, with 30% of each
# layer's capacity held back instead of the platform's 5%. With the tracks of flow/tracks.tcl,
# global and detailed routing of this block took 4 + 6 s against 11 + 13 s with the platform's
# own settings (both clean after the router's repair passes).
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
