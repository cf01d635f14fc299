export DESIGN_NAME = blurt_cal
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(BLURT_ROOT)/rtl/blurt_cal.sv
export SDC_FILE      = $(BLURT_ROOT)/flow/blurt_cal.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# Both Liberty views are timed and repaired together, so hold is fixed at the fast corner
# while setup is fixed at the slow one.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(BLURT_ROOT)/flow/make_tracks.tcl

# CLOCK TREE
# Liberty's fanout limit of 8 applies to the clock nets too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
export FASTROUTE_TCL = $(BLURT_ROOT)/flow/fastroute.tcl

# The decap cells are left out of the fill list because they are not clean when placed
# after detailed routing.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# REPORTS
export POST_FINAL_REPORT_TCL = $(BLURT_ROOT)/flow/corner_slack.tcl
