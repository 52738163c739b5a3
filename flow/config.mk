export FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
ROOT := $(patsubst %/,%,$(dir $(FLOW_DIR)))
KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = sar_ctrl
export PLATFORM = ihp-sg13g2

# one thread, as every sign-off run
export NUM_CORES = 1

export VERILOG_FILES = $(ROOT)/rtl/sar_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/sar_ctrl.sdc
export ABC_CLOCK_PERIOD_IN_PS = 6250

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export HOLD_SLACK_MARGIN = 0.05

# floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
export POST_SYNTH_TCL = $(FLOW_DIR)/keep_cells.tcl

# Every analog-facing port already has its kit driver in the RTL, and a port
# buffer would lengthen the capture path beyond what the SPICE view holds.
export DONT_BUFFER_PORTS = 1

# clock tree
export CTS_CLUSTER_SIZE = 6
export CTS_BUF_DISTANCE = 100

# The tree builder crashes balancing the latency of the clock gate's side
# branches (the inverter of the falling-edge register), so it skips that step.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets \
    -sink_clustering_size $(CTS_CLUSTER_SIZE) -distance_between_buffers $(CTS_BUF_DISTANCE) \
    -no_insertion_delay

# Decap cells put Metal1 shapes where the router has wires, so fill is plain
# filler, placed before detailed routing so that the router sees it.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)/fill_before_route.tcl

export PRE_CTS_TCL = $(FLOW_DIR)/cts_before.tcl
export POST_CTS_TCL = $(FLOW_DIR)/cts_after.tcl

export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl
