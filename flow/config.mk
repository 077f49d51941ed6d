# ------------------------------------------------------------------------------
# config.mk  ulliq_sar through the stock flow on ihp-sg13g2
# ------------------------------------------------------------------------------

FLOW_OWN := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME     = ulliq_sar
export DESIGN_NICKNAME = ulliq_sar
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES   = $(FLOW_OWN)/../rtl/ulliq_sar.sv
export SDC_FILE        = $(FLOW_OWN)/constraint.sdc

# Corners
export CORNERS            = slow fast
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 25
export PLACE_DENSITY    = 0.60

# Clock tree
# Liberty's fanout limit of 8 binds the tree's leaves too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Fill
# The stock flow fills after detailed routing, so decap cells are left out
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL   = 1
