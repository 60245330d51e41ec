# Period counter on sky130hd
export FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
export PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = period_counter
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_DIR)/rtl/period_counter.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# ABC takes its delay target in ps, while the flow would read the SDC's 50 ns as 50 ps.
export ABC_CLOCK_PERIOD_IN_PS = 50000

# Floorplan
export CORE_UTILIZATION = 30
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.55

# Corners
# The kit's slowest and fastest Liberty bracket the supply and temperature of the corner table.
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# Repair after the tree
# The stock repair after clock tree synthesis would keep the port budgets of the ideal clock.
# It is skipped, and post_cts.tcl reads the SDC again on the built tree before repairing.
# The flow unsets SDC_FILE before that stage, so the hook takes the path as COUNTER_SDC.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export COUNTER_SDC = $(SDC_FILE)

# Tie cell padding
export PRE_DETAIL_PLACE_TCL = $(FLOW_DIR)/padding.tcl
export PRE_CTS_TCL = $(FLOW_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/padding.tcl
