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
export PLACE_DENSITY    = 0.6
export CORE_MARGIN      = 17.5

# the Liberty fanout limit of 8 holds for the clock tree as well
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' own grid
export MAKE_TRACKS   = $(FLOW_SOURCES)make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_SOURCES)fastroute.tcl

export USE_FILL = 1
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export POST_FINAL_REPORT_TCL = $(FLOW_SOURCES)slack.tcl
