# tonpump_seq on ihp-sg13g2: the stock ORFS flow, slow and fast corners
export DESIGN_NAME = tonpump_seq
export PLATFORM    = ihp-sg13g2

FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
export VERILOG_FILES = $(abspath $(FLOW_DIR)/../rtl/tonpump_seq.sv)
export SDC_FILE      = $(FLOW_DIR)tonpump_seq.sdc

# The platform's TopMetal2 straps need a core of about 120 um (PDN-0185 with CORE_UTILIZATION)
export DIE_AREA  = 0 0 160 160
export CORE_AREA = 20 20 140 140
export PLACE_DENSITY = 0.30

# Repair and report at both ends; synthesis maps on the typical library
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Liberty's fanout limit of 8 binds the tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The ports are short nets inside the macro, driven and read by its own blocks: port buffers and buf_4 tree
# buffers would only add leakage to the power-down current (16 port buffers: idd_pd 0.734 against 0.527 uA)
export DONT_BUFFER_PORTS = 1
export CTS_BUF_LIST = sg13g2_buf_2

# No decap cells in the fill: only the empty fill_1 and fill_2
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES ?= 1
