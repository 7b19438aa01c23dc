FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export PLATFORM    = sky130hd
export DESIGN_NAME = cuelc_trim

export VERILOG_FILES      = $(FLOW_DIR)/../rtl/cuelc_trim.sv
export SDC_FILE           = $(FLOW_DIR)/cuelc_trim.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# Synthesis maps on the platform's typical Liberty, and every later step repairs both
# corners. The kit has no 1.7 V slow view, so the slow corner is taken at 1.60 V and -40 C,
# and the fast one at 1.95 V and 100 C.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# FLOORPLAN
export DIE_AREA   = 0 0 70 70
export CORE_AREA  = 5.52 5.44 64.4 64.6
export PLACE_DENSITY = 0.5

# RUN
export NUM_CORES ?= $(shell nproc)
export OR_SEED = 42

# REPORTS
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl
