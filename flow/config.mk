export DESIGN_NAME     = mobiq_ctrl
export DESIGN_NICKNAME = mobiq_ctrl
export PLATFORM        = ihp-sg13g2

# the driver runs this file from its copy under build/flow/src
export FLOW_SOURCES  := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
export VERILOG_FILES  = $(FLOW_SOURCES)mobiq_ctrl.sv
export SDC_FILE       = $(FLOW_SOURCES)constraints.sdc
export SYNTH_HDL_FRONTEND = slang

# slow and fast Liberty, both repaired
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.05

# floorplan
export CORE_UTILIZATION = 40
export CORE_MARGIN      = 17.5

# placement
# Cells stand at least four sites apart. Abutting cells put the Via1 pads of their pins
# on neighbouring Metal2 tracks, which left the detail route about 1200 violations to
# clear. The padded cells fill 85 % of the core, so the placer spreads them uniformly.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 4
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 2
export PLACE_DENSITY_LB_ADDON = 0

# the Liberty fanout limit of 8 holds for the clock tree as well
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' own grid
export MAKE_TRACKS   = $(FLOW_SOURCES)make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_SOURCES)fastroute.tcl

export USE_FILL = 1
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export POST_FINAL_REPORT_TCL = $(FLOW_SOURCES)slack.tcl
