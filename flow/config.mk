# Blume logic in the ORFS flow

FLOW_SOURCES := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = blume_logic
export DESIGN_NICKNAME = blume_logic
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(abspath $(FLOW_SOURCES)/../rtl/blume_logic.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_SOURCES)/constraint.sdc

# The flow unsets SDC_FILE before the clock tree step, so the hook reads it under this name
export BLUME_SDC = $(SDC_FILE)

# Both corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# Repeatable runs
export OR_SEED = 7
export NUM_CORES = 2

# Floorplan. The core is larger than the cells need, because the platform's power ring
# wants a core of 100 um or more, 20 um inside the die.
export DIE_AREA = 0 0 150 150
export CORE_AREA = 20 20 130 130
export PLACE_DENSITY = 0.55
export MAKE_TRACKS = $(FLOW_SOURCES)/make_tracks.tcl

# Clock tree within Liberty's fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

# Port budgets follow the built tree, so timing is repaired after the SDC is read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_SOURCES)/post_cts.tcl

# Margins against the small gap between the flow's timing of both corners in one session and
# the timing of each corner alone
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Routing
export FASTROUTE_TCL = $(FLOW_SOURCES)/fastroute.tcl

# Decap cells break rule M1.b, so fill with fill cells only
export USE_FILL = 1
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
