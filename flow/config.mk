# mirto_ctrl through the kit's stock OpenROAD-flow-scripts (platform ihp-sg13g2): the design
# config that flow/run.sh hands to $FLOW_HOME's Makefile (DESIGN_CONFIG=flow/config.mk).
MIRTO_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME     = mirto_ctrl
export DESIGN_NICKNAME = mirto_ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(MIRTO_FLOW)/../rtl/mirto_ctrl.sv
export SDC_FILE      = $(MIRTO_FLOW)/mirto_ctrl.sdc
# the same file for flow/cts_post.tcl (SDC_FILE is unset by then)
export MIRTO_SDC     = $(MIRTO_FLOW)/mirto_ctrl.sdc
# SystemVerilog: Yosys reads it with slang, as rtl/synth.tcl does.
export SYNTH_HDL_FRONTEND = slang

# Both corners through the whole flow (the stock flow repairs one corner otherwise), and a hold
# margin of 0.1 ns for the repair at the fast corner.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# The power ring wants a core of 100 um or more: a 100 x 100 um core, the ring in the 20 um
# margin. The routed cells take 1107 um2 of it (12%).
export DIE_AREA  = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.3

# The kit's Liberty has a fanout limit of 8, which binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks on the cells' grid and a lighter layer adjustment (flow/tracks.tcl, flow/fastroute.tcl).
export MAKE_TRACKS   = $(MIRTO_FLOW)/tracks.tcl
export FASTROUTE_TCL = $(MIRTO_FLOW)/fastroute.tcl

# Filler cells only: decap cells are left out.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# The placer's timing-driven mode starts by removing every buffer, and it took the two
# reset-release delay cells (sg13g2_dlygate4sd3_1) for buffers. Placement here is by wire length
# alone; after the placement's repair has buffered por_n, the delay cells are fixed
# (flow/keep_delay.tcl), and flow/sta.tcl fails if the routed design lacks them.
export GPL_TIMING_DRIVEN = 0
export POST_RESIZE_TCL   = $(MIRTO_FLOW)/keep_delay.tcl

# por_n becomes a clock once the tree is built (flow/mirto_ctrl.sdc): the tree builder must not
# balance RESET_B against the strobe behind the delay cells. The repair after the tree runs in
# flow/cts_post.tcl, with that clock.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(MIRTO_FLOW)/cts_post.tcl
