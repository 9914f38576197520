# ------------------------------------------------------------------------------
# config.mk    ORFS configuration of the control logic
# ------------------------------------------------------------------------------
FLOW_CONFIG_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR     := $(patsubst %/,%,$(dir $(FLOW_CONFIG_DIR)))
STD_LIB_DIR     := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# design
export DESIGN_NAME        = caylock_ctrl
export DESIGN_NICKNAME    = caylock_ctrl
export PLATFORM           = sky130hd
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(sort $(wildcard $(PROJECT_DIR)/rtl/*.sv))
export SDC_FILE           = $(FLOW_CONFIG_DIR)/caylock_ctrl.sdc

# The stock post-CTS repair is replaced by post_cts.tcl, which reads the SDC
# again once the tree is built. SDC_FILE is no longer set there.
export CAYLOCK_SDC             = $(SDC_FILE)
export SKIP_CTS_REPAIR_TIMING  = 1
export POST_CTS_TCL            = $(FLOW_CONFIG_DIR)/post_cts.tcl
export POST_FINAL_REPORT_TCL   = $(FLOW_CONFIG_DIR)/corners.tcl

# corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(STD_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(STD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN      = 4
export PLACE_DENSITY    = 0.55

# repair
export HOLD_SLACK_MARGIN      = 0.10
export SETUP_SLACK_MARGIN     = 0.00
export TNS_END_PERCENT        = 100
export MAX_REPAIR_TIMING_ITER = 50

# routing
export DETAILED_ROUTE_END_ITERATION = 64
export OR_SEED                      = 17
