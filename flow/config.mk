export DESIGN_NAME = tsmon_control
export DESIGN_NICKNAME = tsmon_control
export PLATFORM = ihp-sg13g2

# the netlist of flow/synth.tcl, which the whole-circuit deck simulates
export SYNTH_NETLIST_FILES = $(TSMON_NETLIST)
export SDC_FILE = $(TSMON_FLOW)/constraint.sdc

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# The outer ring of the platform's grid ends 1 um inside the die at a margin
# of 17.5 um, and the pins on Metal3 at the edge then short to its vias.
export CORE_MARGIN = 20

export MAKE_TRACKS = $(TSMON_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(TSMON_FLOW)/fastroute.tcl

# repair at both Liberty corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# The Liberty fanout limit of 8 holds on the clock tree too. With buffers
# every 100 um the root drove 16 of them.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

# fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES = 2
