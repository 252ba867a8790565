# seq through the stock ORFS flow for ihp-sg13g2 (tools/seq_flow.py runs it)
SEQ_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
SEQ_ROOT := $(abspath $(SEQ_FLOW_DIR)/../..)

export DESIGN_NAME = seq
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(SEQ_ROOT)/rtl/seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(SEQ_FLOW_DIR)/constraint.sdc
export SEQ_SDC = $(SEQ_FLOW_DIR)/constraint.sdc

# Repair at both corners. The kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty
# bracket VDDD 1.14 to 1.26 V and 0 to 85 C.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# A fixed die: with CORE_UTILIZATION alone the die is too narrow for the TopMetal1 straps
# (PDN-0185).
export DIE_AREA = 0 0 160 160
export CORE_AREA = 18 18 142 142
export PLACE_DENSITY = 0.65

# The platform's tracks miss the cells' grid
export MAKE_TRACKS = $(SEQ_FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(SEQ_FLOW_DIR)/fastroute.tcl

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Decap cells break DRC once placed after detailed routing
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
