# ============================================================================
# config.mk  OpenROAD flow settings for the self-test logic
# ============================================================================
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME           = dabram_bist
export DESIGN_NICKNAME       = dabram_bist
export PLATFORM              = ihp-sg13g2

export VERILOG_FILES         = $(abspath $(FLOW_DIR)/../rtl/dabram_bist.sv)
export SDC_FILE              = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND    = slang

# ---------------------------------------------------------------- corners
export CORNERS               = slow fast
export SLOW_LIB_FILES        = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES        = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN     = 0.1

# ---------------------------------------------------------------- floorplan
export CORE_UTILIZATION      = 40
export PLACE_DENSITY         = 0.60
export MAKE_TRACKS           = $(FLOW_DIR)/tracks.tcl

# ---------------------------------------------------------------- clock tree
# Liberty limits every pin to a fanout of 8, the clock tree's leaves too
export CTS_CLUSTER_SIZE      = 8
export CTS_BUF_DISTANCE      = 100

# ---------------------------------------------------------------- route
export FASTROUTE_TCL         = $(FLOW_DIR)/fastroute.tcl

# fillers without decap cells
export FILL_CELLS            = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

# ---------------------------------------------------------------- reports
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl

export NUM_CORES             = 2
