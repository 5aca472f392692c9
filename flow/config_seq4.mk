export DESIGN_NAME = ug_seq4
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/ug_seq.sv $(PROJECT_ROOT)/rtl/ug_seq4.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/ug_seq4.sdc
export SYNTH_HDL_FRONTEND = slang

# FLOORPLAN
export CORE_UTILIZATION = 35
export MAKE_TRACKS = $(PROJECT_ROOT)/flow/make_tracks.tcl

# CORNERS
# Timing is repaired at both Liberty extremes together, with some hold margin
# for the 5% derate of the timing after the flow.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# CLOCK TREE
# Liberty's fanout limit of 8 holds on the clock nets too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTE
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl

# Fill without decaps, so every filler is free of devices
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
