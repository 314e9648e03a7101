FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = bervane_logic
export PLATFORM    = sky130hd

# SOURCES
export VERILOG_FILES      = $(sort $(wildcard $(FLOW_DIR)../rtl/*.sv))
export SDC_FILE           = $(FLOW_DIR)constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Area mapping gives fewer cells of fewer kinds. The router's pin access time
# grows with the number of kinds, and 25 ns leaves ample slack.
export ABC_AREA = 1

# CORNERS
# The kit has no Liberty at the project's slow and fast corners (1.71 V, 125 C
# and 1.89 V, -40 C), so the views used lie beyond them in supply. Synthesis
# maps on the typical view; every step from floorplan on times and repairs
# both corners at once.
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES    = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN AND PLACEMENT
# Without the padding, met1 spacing between abutted cells kept the detailed
# router in its stubborn-tile iterations for minutes.
export CORE_UTILIZATION                   = 30
export PLACE_DENSITY                      = 0.50
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# ROUTING
# Global routing has already stored every pin's access points, so the
# detailed router reuses them instead of computing them again.
export DETAILED_ROUTE_ARGS = -droute_end_iter 64 -verbose 1 -no_pin_access

# FINAL TIMING
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)corners.tcl
