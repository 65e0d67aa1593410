export DESIGN_NAME = abc_calibration
export DESIGN_NICKNAME = abc_calibration
export PLATFORM = sky130hd

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(PROJECT_DIR)/rtl/abc_calibration.sv $(PROJECT_DIR)/rtl/abc_reset_sync.sv $(FLOW_DIR)/abc_clock_gate.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# the flow unsets SDC_FILE before the post-tree script runs
export ABC_SDC_FILE = $(FLOW_DIR)/constraint.sdc

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# timing repair at both ends of the library
# the fast view is ff at -40 C, which leaves less hold slack than ff at 100 C
STDCELL_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(STDCELL_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v40.lib
export FAST_LIB_FILES = $(STDCELL_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# the tree is built first, then the constraints are read again with propagated clocks
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
