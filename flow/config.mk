FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = lovage_trim_search
export PLATFORM = sky130hd

export VERILOG_FILES = $(abspath $(FLOW_DIR)/../rtl/lovage_trim_search.sv)
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# floorplan
export DIE_AREA = 0 0 80 80
export CORE_AREA = 5 5 75 75
export PLACE_DENSITY = 0.5

# corners: at 1.60 V the cells are slower cold than hot, and cold ff has the faster registers while staying
# inside the specification's -40 to 85 C
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
# repair hold 0.1 ns past zero, since the routed parasitics differ from the placement estimate that it sees
export HOLD_SLACK_MARGIN = 0.1

# repair timing only once the tree is built and the SDC read again, since the port budgets count from the
# tree's mean arrival
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export TRIM_SDC = $(FLOW_DIR)/constraint.sdc

# give ABC the period in ps, since the stock flow would take the SDC's -period, in ns, as ps
export ABC_CLOCK_PERIOD_IN_PS = 10000
