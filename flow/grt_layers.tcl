# Run before the global router (PRE_GLOBAL_ROUTE_TCL, flow/config.mk): M2 derated by 0.6 instead of
# the platform's 0.25 (fastroute.tcl), so that the global routes carry less of the signal wiring on
# M2, where the detailed router meets most of its end-of-line and spacing conflicts on asap7.
set_global_routing_layer_adjustment M2 0.6
