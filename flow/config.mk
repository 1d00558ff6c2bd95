# Power sequencer on sky130hd

FLOW_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = hoyden_pa_sequencer
export DESIGN_NICKNAME = hoyden_pa_sequencer
export PLATFORM = sky130hd

# Yosys's built-in read_slang, through the flow's own frontend switch
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(FLOW_ROOT)/../rtl/hoyden_pa_sequencer.sv
export SDC_FILE = $(FLOW_ROOT)/hoyden_pa_sequencer.sdc

# Corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.60

# Timing repair
# The stock repair after the tree runs before the port delays can follow it, so it is
# skipped and run again from post_cts.tcl once the SDC has been read with the built tree.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_ROOT)/post_cts.tcl
export SEQUENCER_SDC = $(SDC_FILE)
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# Per-corner slack in the final report
export POST_FINAL_REPORT_TCL = $(FLOW_ROOT)/final_corners.tcl

export OR_SEED = 7
export NUM_CORES = 2
