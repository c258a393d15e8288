# vq_trim_search on ihp-sg13g2, stock flow; paths count from this file's folder
export DESIGN_NAME     = vq_trim_search
export DESIGN_NICKNAME = vq_trim_search
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(DESIGN_DIR)/vq_trim_search.sv
export SDC_FILE           = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
export SYNTH_HIERARCHICAL = 0

# timing at both corners the Liberty covers
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.05

export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# the library's fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 20

# timing is repaired after the tree with port delays against its mean arrival
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(DESIGN_DIR)/post_cts.tcl
export TRIM_FLOW_SDC          = $(SDC_FILE)

# the platform's tracks are off the cells' grid
export MAKE_TRACKS   = $(DESIGN_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl

export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
