# Encoder flow settings

export DESIGN_NAME = encoder
export DESIGN_NICKNAME = encoder
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(LOGIC_DIR)/encoder.sv
export SDC_FILE = $(LOGIC_DIR)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# the stock power ring needs a core of 100 um or more
export DIE_AREA = 0 0 140 140
export CORE_AREA = 20 20 120 120

export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL = 1
export PLACE_DENSITY = 0.30
