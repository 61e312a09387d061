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
               ilcm_regs ilcm_acq_bal ilcm_seq ilcm_track ilcm_ctrl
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

# Floorplan: a small square core at 40 % utilisation; the logic is a few thousand cells, and the
# room left takes the hold buffers that the fast corner needs on the short register-to-register
# paths and keeps the router's congestion low. 2 um core margin for the power ring's stripes.
export CORE_UTILIZATION  = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.60
