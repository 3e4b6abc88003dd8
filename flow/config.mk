export DESIGN_NAME = hipxo_qual
export PLATFORM = ihp-sg13g2

PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/hipxo_qual.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc

# slow and fast Liberty in one session, so that hold is repaired at the fast corner
export CORNERS = slow fast

# The core is 210 sites by 27 rows (100.8 um by 102.06 um), since the power grid needs 100 um,
# with room outside it for the ring. Its lower-left corner must sit on the row grid, or the
# floorplan moves it.
export DIE_AREA = 0 0 136.32 139.86
export CORE_AREA = 17.76 18.90 118.56 120.96

# clock tree within the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export HOLD_SLACK_MARGIN = 0.1

# routing tracks on the cells' own grid, which the platform's tracks miss
export MAKE_TRACKS = $(PROJECT_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl

# fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
