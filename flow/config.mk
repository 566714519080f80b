# Decimator on ihp-sg13g2

export DESIGN_NAME = decimator
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(abspath $(DESIGN_DIR)/../rtl/decimator.sv)
export SDC_FILE = $(DESIGN_DIR)/decimator.sdc
export SYNTH_HDL_FRONTEND = slang

# Size the core and the placement density
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6

# Repair at both corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Liberty's fanout limit of 8 holds on the clock tree as well, at the leaves
# and at the root.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The stock tracks miss the cell grid. These follow the site width (0.48 um)
# and a ninth of the row height (0.42 um) on Metal1 to Metal5.
export MAKE_TRACKS = $(DESIGN_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl

# Decap cells are left out because the flow places fill after detailed routing,
# where their Metal1 reaches into the row and can meet the routes.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
