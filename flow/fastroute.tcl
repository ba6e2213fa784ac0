# ============================================================================
# fastroute.tcl   global routing layers and their adjustment
# ============================================================================

# Global routing holds back 0.3 of each layer's tracks, against the platform's
# 0.05, so that detailed routing meets fewer crowded tiles
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3

# signal layers
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
