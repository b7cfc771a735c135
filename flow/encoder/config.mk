# Encoder flow configuration
# The stock OpenROAD flow on sg13g2_stdcell; benches/encoder_flow.py runs it with
# DESIGN_CONFIG set to this file's absolute path, so DESIGN_DIR is this folder.

export DESIGN_NAME = encoder
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(abspath $(DESIGN_DIR)/../../rtl/encoder.sv)
export SDC_FILE      = $(DESIGN_DIR)/constraint.sdc

# Read the SystemVerilog with the slang frontend built into Yosys
# Yosys's own reader stops with a syntax error in the encoder's ones-count function.
export SYNTH_HDL_FRONTEND = slang

# Give abc a writable temporary folder
export TMPDIR = /tmp

# Time and repair both Liberty corners
# The stock flow repairs one corner unless it is given both; SLOW_LIB_FILES and
# FAST_LIB_FILES come from the platform (slow 1.08 V 125 C, fast 1.32 V -40 C). Repair
# aims 0.1 ns past zero slack.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Floorplan of 100.8 um square inside a die of 141.12 um
# The platform's power ring sits 4.5 um outside the core and is 12 um wide, so the
# core keeps 20.16 um to the die edge; both numbers are whole tracks in x (0.48 um)
# and in y (0.42 um).
export DIE_AREA  = 0 0 141.12 141.12
export CORE_AREA = 20.16 20.16 120.96 120.96

# Spread the cells for the detailed router
# At the platform's 0.65 the detailed router took 112 CPU seconds, at 0.45 74.
export PLACE_DENSITY = 0.45

# Put the routing tracks on the cells' grid
export MAKE_TRACKS   = $(DESIGN_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl

# Build the clock tree within the cells' fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Run on one thread: two took 218 CPU seconds against 198 for the same result
export NUM_CORES = 1
