# himtherm digital on ihp-sg13g2

export PLATFORM         = ihp-sg13g2
export DESIGN_NAME      = himtherm_digital
export DESIGN_NICKNAME  = himtherm_digital

# Sources
# FLOW_SOURCES can replace the list, for example with stand-ins for files not yet written.
HIMTHERM_ROOT ?= $(abspath $(dir $(DESIGN_CONFIG))..)
FLOW_SOURCES  ?= $(HIMTHERM_ROOT)/rtl/himtherm_digital.sv \
                 $(HIMTHERM_ROOT)/rtl/himtherm_controller.sv \
                 $(HIMTHERM_ROOT)/rtl/himtherm_backend.sv
export VERILOG_FILES        = $(FLOW_SOURCES)
export VERILOG_INCLUDE_DIRS = $(sort $(dir $(FLOW_SOURCES)) $(HIMTHERM_ROOT)/rtl/)
export SYNTH_HDL_FRONTEND   = slang

# Map for area
# The 100 ns clock leaves ample setup slack, and fewer cells route faster.
export ABC_AREA = 1

# Constraints
# SDC_FILE is unset once the clock tree is built, so the repair after it reads HIMTHERM_SDC.
export SDC_FILE     = $(HIMTHERM_ROOT)/flow/constraint.sdc
export HIMTHERM_SDC = $(SDC_FILE)

# Corners
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
# The core origin lies on the site and track grid (0.48 by 0.42 um) and leaves room for the
# platform's TopMetal rings.
export DIE_AREA      = 0 0 270.72 272.16
export CORE_AREA     = 19.2 18.9 251.52 253.26
export PLACE_DENSITY = 0.7
export MAKE_TRACKS   = $(HIMTHERM_ROOT)/flow/make_tracks.tcl

# Pad the cells
# Neighbouring cells' pins crowd the Metal2 tracks, which gave most of the detailed router's
# shorts. A site of padding on each side cuts the routers' CPU time by about a third.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Clock tree
# Liberty limits fanout to 8, on the clock too.
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(HIMTHERM_ROOT)/flow/post_cts.tcl

# Routing and fill
export FASTROUTE_TCL = $(HIMTHERM_ROOT)/flow/fastroute.tcl
export FILL_CELLS    = sg13g2_fill_1 sg13g2_fill_2
