# ------------------------------------------------------------------------------
# config.mk  -  ORFS settings for gm_cal on sky130hd
# ------------------------------------------------------------------------------
FLOW_SOURCE  := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(FLOW_SOURCE)/..)
LIBERTY_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME        = gm_cal
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/gm_cal.sv
export SDC_FILE           = $(FLOW_SOURCE)/gm_cal.sdc
export SYNTH_HDL_FRONTEND = slang

# corners
# No view reaches 125 C or 1.98 V. At 1.60 V the cold view is the slower one
# (temperature inversion), and the cold 1.95 V view is the fastest.
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES     = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan and placement
export CORE_UTILIZATION   = 40
export PLACE_DENSITY      = 0.60

# repair
export HOLD_SLACK_MARGIN  = 0.10
export SETUP_SLACK_MARGIN = 0.00

# routing
export OR_SEED            = 42

# reports
export POST_FINAL_REPORT_TCL = $(FLOW_SOURCE)/final_checks.tcl
