# ilcm_ctrl through OpenROAD-flow-scripts on asap7 (read by $FLOW_HOME/Makefile as DESIGN_CONFIG;
# flow/run.sh runs it out of tree, with WORK_HOME under build/flow/).

# This file's folder (flow/) and the project's root, from the path the Makefile included it by.
ILCM_FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
ILCM_ROOT     := $(patsubst %/,%,$(dir $(ILCM_FLOW_DIR)))

export PLATFORM    = asap7
export DESIGN_NAME = ilcm_ctrl

# The RTL in its source order (rtl/ilcm_ctrl.sv's hierarchy), read by yosys's slang front end,
# which ORFS supports (SYNTH_HDL_FRONTEND = slang) and this yosys has built in.
ILCM_SOURCES = ilcm_pkg ilcm_sync ilcm_edge_count ilcm_win_count ilcm_lock_det ilcm_monitor \
               ilcm_regs ilcm_handover ilcm_seq ilcm_track ilcm_ctrl
export VERILOG_FILES      = $(foreach m,$(ILCM_SOURCES),$(ILCM_ROOT)/rtl/$(m).sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(ILCM_FLOW_DIR)/ilcm_ctrl.sdc

# Corners. The platform's default corner is the fast one: synthesis and the single-corner steps use
# the slow (WC: SS, 0.63 V, 100 C) Liberty, and the steps that take CORNERS (placement, tree and
# route repair) see both the slow and the fast (BC: FF, 0.77 V, 25 C) Liberty, so that hold is
# repaired at the fast corner and setup at the slow one.
export CORNER         = WC
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# Repair hold to 20 ps beyond zero: the flow's parasitics (placement and global-route estimates)
# differ from the final extraction by some ps, and flow/sta.tcl judges the extracted layout.
export HOLD_SLACK_MARGIN = 20

# Floorplan: a small square core at 55 % utilisation, placement density 0.72, and one site of
# padding on each side of every cell in global and detailed placement (the runs: the note "Flow
# bench: where its time goes, and what was changed for it"):
# - the padding keeps a site between neighbouring cells, so that the router's pin access (a few
#   minutes on abutting rows of these cells) analyses each cell alone: 45 s instead of 193 s;
# - the logic is a few thousand cells (about 600 um2), and the room left takes the hold buffers
#   that the fast corner needs on the short register-to-register paths; the density counts the
#   padding, so the cells themselves sit at about 0.6 of the placed area, as before.
# 2 um core margin for the power ring's stripes.
export CORE_UTILIZATION  = 55
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.72
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Routing on M2 to M5 (the platform's default top is M7): the global router used no M6 or M7 on
# this logic, and the detailed router's grid over seven layers cost about 12 % more a pass. The
# global router derates M2 by 0.6 (flow/grt_layers.tcl; the platform's 0.25 elsewhere), which moves
# wires from M2 to M4 and leaves the detailed router fewer M2 end-of-line conflicts to repair.
export MAX_ROUTING_LAYER   = M5
export PRE_GLOBAL_ROUTE_TCL = $(ILCM_FLOW_DIR)/grt_layers.tcl

# One pin access a run: the global-route step computes it (its pin_access, saved in the database)
# and the detailed router reuses it (-no_pin_access) instead of computing it again. That holds
# only while nothing moves a cell between the two, so the global-route step's repair (which moved
# nothing here: no setup, hold or design violation after the clock tree's repair) is skipped; the
# clock tree step's repair (setup, and hold at the fast corner with HOLD_SLACK_MARGIN) stays, and
# flow/sta.tcl judges the routed, extracted layout. The router's other arguments are ORFS's
# defaults (64 iterations at most, a DRC report every 5).
export SKIP_INCREMENTAL_REPAIR = 1
export DETAILED_ROUTE_ARGS     = -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5 -no_pin_access
