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

# CELLS
# Pin access costs the router up to 15 CPU s for each distinct cell, however few
# are placed, so the logic is mapped without the larger drive strengths of logic
# gates and flip-flops, and a reset flip-flop between inverters stands for a set
# one. a222oi_1 drew the most route violations of any cell.
export DONT_USE_CELLS += sky130_fd_sc_hd__a222oi_1 \
    sky130_fd_sc_hd__dfs* sky130_fd_sc_hd__dfbb* sky130_fd_sc_hd__dfrbp* \
    $(foreach size,2 4 6 8 12 16,$(foreach family,a o n x m df dl e s,sky130_fd_sc_hd__$(family)*_$(size)))

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.55

# Padding keeps the pins of neighbouring cells apart. Without it the detailed
# router began with 3315 violations, most of them at abutting cells' pins.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 3
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 2

# CLOCK TREE
export PRE_CTS_TCL = $(FLOW_DIR)/word_clock_root.tcl

# ROUTING
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# The detailed route reuses the pin access that the global route stored, so the
# router does not repeat it, and its iterations run in single steps from the hook.
export DETAILED_ROUTE_ARGS = -verbose 1 -no_pin_access -single_step_dr
export POST_DETAIL_ROUTE_TCL = $(FLOW_DIR)/detailed_route.tcl

# ANTENNAS
# Diodes go in after the global route in place of the flow's own repair, and a net
# that still breaks the rule after the detailed route is repaired by the detailed
# route's hook, which routes again with pin access.
export SKIP_ANTENNA_REPAIR = 1
export POST_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/antenna_diodes.tcl
export SKIP_ANTENNA_REPAIR_POST_DRT = 1

# FINAL REPORT
# The bench reads the final report hook, the router's metrics and the final SDC,
# so the flow's own metric reports and power-grid analysis are skipped.
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_report.tcl
export SKIP_REPORT_METRICS = 1
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =

# THREADS
export NUM_CORES = 2
