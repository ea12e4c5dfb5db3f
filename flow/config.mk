# sinc3 decimator on IHP SG13G2

OCADEL_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
OCADEL_ROOT := $(abspath $(OCADEL_FLOW)/..)

export DESIGN_NAME = sinc3
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(OCADEL_ROOT)/rtl/sinc3.sv
export SDC_FILE = $(OCADEL_FLOW)/sinc3.sdc

# Elaborate with slang. Yosys's own reader declares dout signed in the netlist, which
# OpenROAD's Verilog reader rejects.
export SYNTH_HDL_FRONTEND = slang

# The CTS stage unsets SDC_FILE, and its POST_CTS_TCL reads the SDC again under this name.
export SINC3_SDC = $(OCADEL_FLOW)/sinc3.sdc

# The flow runs near the end of the sign-off, when most of its other runs are done.
export NUM_CORES = 4

# Corners repaired by the flow
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan and placement
export CORE_UTILIZATION = 45
export PLACE_DENSITY = 0.65
export MAKE_TRACKS = $(OCADEL_FLOW)/tracks.tcl

# Clock tree
# Liberty's fanout limit of 8 holds on the clock nets too, so the leaf clusters stay at 8 sinks
# and the root gets buffers every 100 um.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Timing repair after the tree runs in POST_CTS_TCL, once the port budgets follow the built tree.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(OCADEL_FLOW)/post_cts.tcl

# Routing
export FASTROUTE_TCL = $(OCADEL_FLOW)/fastroute.tcl

# The platform's list has decap cells, which are left out here. The fillers go in before
# detailed routing, so that the router sees them.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(OCADEL_FLOW)/fill.tcl
