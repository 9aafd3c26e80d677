# howler_ctrl in the stock ORFS flow for ihp-sg13g2

HOWLER_FLOW := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
HOWLER_ROOT := $(patsubst %/,%,$(dir $(HOWLER_FLOW)))

export DESIGN_NAME = howler_ctrl
export DESIGN_NICKNAME = howler_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(HOWLER_ROOT)/rtl/howler_ctrl.sv
export SDC_FILE = $(HOWLER_FLOW)/howler_ctrl.sdc
export ABC_CLOCK_PERIOD_IN_PS = 20000

# timing at both corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
# The core is 100 um square, far more than 20 flip-flops need, because the platform's power ring wants that much.
export DIE_AREA = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(HOWLER_FLOW)/tracks.tcl

# clock tree
# Liberty's fanout limit of 8 binds the tree too. Leaves are clustered by 8 at most.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Timing is repaired after the tree in post_cts.tcl, once the port budgets have been moved onto it.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(HOWLER_FLOW)/post_cts.tcl
export HOWLER_SDC = $(SDC_FILE)

# routing
export FASTROUTE_TCL = $(HOWLER_FLOW)/fastroute.tcl
export OR_SEED = 1

# Filler comes from the plain fill cells alone, because decap cells break rule M1.b.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
export USE_FILL = 1
