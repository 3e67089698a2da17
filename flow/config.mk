FLOW_PROJECT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
KIT_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# DESIGN
export DESIGN_NAME = dll_ctrl
export DESIGN_NICKNAME = dll_ctrl
export PLATFORM = sky130hd

# Same file list as rtl/rules.mk
export VERILOG_FILES = $(sort $(wildcard $(FLOW_PROJECT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_PROJECT)/flow/constraint.sdc

# CORNERS
# The IP runs from 1.71 to 1.89 V. The kit has no Liberty at those supplies, so the
# nearest files outside the range bound it: ss at 1.60 V and 100 C for setup, ff at
# 1.95 V and -40 C for hold. Both are the customary sky130 sign-off corners.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN AND PLACEMENT
# One site of padding on each side leaves room for the router to reach the pins, which
# took the first detailed routing pass from 224 to 97 violations on this logic. The same
# padding keeps conb_1 clear of npc.2 on this kit.
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.55
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# REPAIR
# Hold is repaired with 100 ps to spare, so that the routed parasitics do not take the
# fast corner below zero.
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# ROUTING
# Global routing has already run pin access and kept the access points in the database,
# so detailed routing reuses them instead of spending another 100 CPU-s on the same work.
export DETAILED_ROUTE_ARGS = -no_pin_access -droute_end_iter 64 -drc_report_iter_step 5 -verbose 1

# FINISH
export POST_FINAL_REPORT_TCL = $(FLOW_PROJECT)/flow/final_report.tcl

# No IR drop analysis, which the logic's few hundred cells do not need
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =
