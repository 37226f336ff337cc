# ------------------------------------------------------------------
# config.mk  cal_sar through the stock flow on ihp-sg13g2
# ------------------------------------------------------------------

FLOW_CONFIG_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_DIR     := $(abspath $(FLOW_CONFIG_DIR)/..)

export DESIGN_NAME     = cal_sar
export DESIGN_NICKNAME = cal_sar
export PLATFORM        = ihp-sg13g2

# design
export VERILOG_FILES      = $(PROJECT_DIR)/rtl/cal_sar.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_CONFIG_DIR)/constraint.sdc

# corners
# The flow repairs only the corners it is given, so hold is fixed at the fast one too.
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT   = 100

# floorplan
# Die and core edges sit on multiples of 0.48 um and 3.78 um rows, so the
# tracks of make_tracks.tcl fall on the cells' pin grid.
export DIE_AREA    = 0 0 155.52 153.72
export CORE_AREA   = 20.16 20.16 135.36 133.56
export MAKE_TRACKS = $(FLOW_CONFIG_DIR)/make_tracks.tcl

# placement
export PLACE_DENSITY = 0.5

# clock tree
# Liberty allows a fanout of 8, which binds the clock tree as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing
export FASTROUTE_TCL = $(FLOW_CONFIG_DIR)/fastroute.tcl

# Decap cells draw Metal1 inside the row, and the fill goes in after
# detailed routing, so only the plain fillers are used.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# reports
export POST_FINAL_REPORT_TCL = $(FLOW_CONFIG_DIR)/corner_slack.tcl
