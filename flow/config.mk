# ORFS design configuration of the tuning-loop controller on ihp-sg13g2, read by flow/ctrl_flow.sh
FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = ocobpf_tune
export DESIGN_NICKNAME = ocobpf_tune
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(TUNE_RTL)
export SDC_FILE = $(FLOW_DIR)/ocobpf_tune.sdc
export SYNTH_HDL_FRONTEND = slang

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.15

# floorplan
# The platform's power ring needs a core of at least 100 um, 20 um inside the die.
export DIE_AREA = 0 0 180 180
export CORE_AREA = 20 20 160 160
export PLACE_DENSITY = 0.5

# The platform's own tracks miss the cells' grid, which slows the router.
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# clock tree
# Liberty's fanout limit of 8 holds on the clock tree too. With buffers every 100 um the root drove all
# 16 leaf buffers, and at 50 um it gets a level of its own.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

# Decap cells break rule M1.b, so the gaps get fill cells only.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED = 17
