export DESIGN_NAME     = hibex_logic
export DESIGN_NICKNAME = hibex_logic
export PLATFORM        = sky130hd

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

# SYNTHESIS
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(addprefix $(PROJECT_DIR)/rtl/, \
    deser_8to16.sv sequencer.sv offset_cal.sv cdr.sv prbs_check.sv registers.sv hibex_logic.sv)
export SDC_FILE = $(FLOW_DIR)/hibex_logic.sdc

# The kit's full-adder cells make a ripple carry that misses 10 ns at the slow
# corner in the clock recovery's phase adders, so ABC maps the adders.
export ADDER_MAP_FILE :=

# CORNERS
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Setup is repaired with some margin, because the last repair works on global
# routes and the final report on the extracted detailed routes.
export SETUP_SLACK_MARGIN = 0.05

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.55

# Without padding the detailed router began with 3315 violations, most of them at
# abutting cells' pins, took six iterations and a second pass for an antenna diode,
# and spent 2875 of the flow's 3736 CPU seconds.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# CLOCK TREE
export PRE_CTS_TCL = $(FLOW_DIR)/word_clock_root.tcl

# FINAL REPORT
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_report.tcl

# THREADS
export NUM_CORES = 2
