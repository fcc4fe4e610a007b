# ----------------------------------------------------------------
# config.mk
# Stock ORFS configuration of the encoder
# ----------------------------------------------------------------

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME        = fogtiq_encoder
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(FLOW_DIR)/../rtl/fogtiq_encoder.sv
export SDC_FILE           = $(FLOW_DIR)/fogtiq_encoder.sdc
export ENCODER_SDC        = $(SDC_FILE)
export SYNTH_HDL_FRONTEND = slang

# ---------------------------------------------------------------- corners

export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# ---------------------------------------------------------------- floorplan and place
# The core is sized for the power grid's TopMetal straps, not for the cells.
export DIE_AREA      = 0 0 100 100
export CORE_AREA     = 18 18 82 82
export PLACE_DENSITY = 0.6

# ---------------------------------------------------------------- clock tree
# Liberty's fanout limit of 8 binds the tree as well.

export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl

# ---------------------------------------------------------------- reports

export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corners.tcl

# ---------------------------------------------------------------- fill
# Decap cells are left out of the fill.

export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
