# ----------------------------------------------------------------------------
# config.mk                Decimator settings for OpenROAD-flow-scripts
# ----------------------------------------------------------------------------

DECIMATOR_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME   = decimator
export PLATFORM      = ihp-sg13g2
export VERILOG_FILES = $(DECIMATOR_FLOW)/../rtl/decimator.sv
export SDC_FILE      = $(DECIMATOR_FLOW)/constraint.sdc

# Synthesis
# At 10.24 MHz the speed mapping only adds cells, so ABC maps for area.
export ABC_AREA = 1

# Corners
# The flow repairs only the corners it is given, so both extremes are listed.
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# Clock tree
# The Liberty fanout limit of 8 binds the tree as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Fill, without the platform's decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
