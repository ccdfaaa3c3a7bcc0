# ORFS design configuration of the correction logic
FLOW_FILES := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME     = gadres_correction
export DESIGN_NICKNAME = gadres_correction
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(abspath $(FLOW_FILES)/../rtl/gadres_correction.sv)
export SDC_FILE           = $(FLOW_FILES)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# SDC_FILE is unset before the post-CTS hook runs, so the hook finds it here
export GADRES_SDC = $(SDC_FILE)

# Corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# Floorplan and placement
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(FLOW_FILES)/make_tracks.tcl

# Clock tree
# Liberty's fanout limit of 8 holds on the clock too. With 100 um between buffers the
# root drove all 16 cluster buffers of this small die, so we buffer every 50 um.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

# Timing repair
# Repair after the tree is built, once the SDC has been read again with the tree in place.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_FILES)/post_cts.tcl
# The shift registers sit near 0.06 ns of hold slack at the fast corner. A 0.1 ns margin
# put a buffer in each of them and ran into the resizer's buffer limit (RSZ-0060).
export HOLD_SLACK_MARGIN      = 0.05
export TNS_END_PERCENT        = 100

# Routing
export FASTROUTE_TCL = $(FLOW_FILES)/fastroute.tcl

# Fillers without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
