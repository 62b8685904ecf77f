# sar_logic through the stock ORFS flow on ihp-sg13g2
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = sar_logic
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_DIR)/rtl/sar_logic.sv
export SDC_FILE = $(FLOW_DIR)/sar_logic.sdc

# work, logs and results
export WORK_HOME = $(PROJECT_DIR)/build/flow
export FLOW_VARIANT = base
export NUM_CORES = 2

# floorplan
# 18 rows of 146 sites inside the 17.5 um that the platform's power ring takes. Synthesis gives
# 2,320 um2 of cells (49%), and the flow's buffers bring it to 2,890 um2.
export DIE_AREA = 0 0 105.6 105.84
export CORE_AREA = 17.76 18.90 87.84 86.94
export PLACE_DENSITY = 0.55
export IO_CONSTRAINTS = $(FLOW_DIR)/pins.tcl

# Liberty corners, the kit's own views
export TYP_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export CORNERS = slow fast
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1

# clock tree
# Liberty's fanout limit of 8 holds on the clock nets too. -no_insertion_delay stops CTS from padding
# every branch to the latency behind the data register's clock gate: its six delay buffers cost the
# trial outputs 0.4 ns at the slow corner. The data register is written once a conversion from bits
# that are still at that edge, and the flow's hold repair covers its later clock.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -distance_between_buffers $(CTS_BUF_DISTANCE) \
	-sink_clustering_size $(CTS_CLUSTER_SIZE) -no_insertion_delay

# routing
# The platform's tracks miss the cells' grid, which slows the router by about three times.
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# fill
# Decap cells are left out, and the fillers go in before detailed routing, which sees them.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)/fill.tcl
