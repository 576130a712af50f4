# sar_logic on ihp-sg13g2: the stock OpenROAD flow's design configuration (make -f $FLOW_HOME/Makefile).
FLOW_SRC := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME     = sar_logic
export DESIGN_NICKNAME = sar_logic
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(FLOW_SRC)/../rtl/sar_logic.sv
export SDC_FILE           = $(FLOW_SRC)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# repair against both ends of the supply and temperature range, not the typical library alone
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# a 110 um core: the power ring (TopMetal1/2, 16.5 um wide) wants 100 um or more, 20 um inside the die
export DIE_AREA  = 0 0 150 150
export CORE_AREA = 20 20 130 130

# the Liberty fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

export MAKE_TRACKS   = $(FLOW_SRC)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_SRC)/fastroute.tcl
# fill cells only: the decap cells break Metal1 spacing (M1.b) beside the cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
