# Trim register flow

LNA_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
LNA_ROOT := $(abspath $(LNA_FLOW)/..)

export DESIGN_NAME = lna_ctrl
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES      = $(LNA_ROOT)/rtl/lna_ctrl.sv
export SDC_FILE           = $(LNA_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# One thread is enough for a block this small
export NUM_CORES = 1

# Corners
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05

# Supply
# The block runs on VDDD (1.2 V, 1.08 to 1.32 V). The stock grid names its
# nets VDD and VSS, and its VDD net is the chip's VDDD.

# Floorplan
# The stock power grid needs a core about 54 um wide for its TopMetal1
# straps (PDN-0185 on anything smaller), so the die is far larger than
# the logic.
export DIE_AREA   = 0 0 96 96
export CORE_AREA  = 18 18 78 78
export MAKE_TRACKS = $(LNA_FLOW)/tracks.tcl

# Clock tree
# Liberty limits every net to a fanout of 8, the tree included.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Timing repair after the tree
# The stock repair is skipped and run again in post_cts.tcl once the port
# delays have been set against the built tree. SDC_FILE is unset by then,
# so the constraints are passed under their own name.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(LNA_FLOW)/post_cts.tcl
export LNA_CTRL_SDC           = $(LNA_FLOW)/constraint.sdc

# Routing
export FASTROUTE_TCL = $(LNA_FLOW)/fastroute.tcl

# Fill
# Decap cells are left out, and the fill is placed before detailed routing
# (fill.tcl).
export FILL_CELLS           = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(LNA_FLOW)/fill.tcl
