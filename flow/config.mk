# ----------------------------------------------------------------------------
# config.mk  ORFS design settings for bias_control
# ----------------------------------------------------------------------------
LOGIC_FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

# Design
export DESIGN_NAME              = bias_control
export PLATFORM                 = ihp-sg13g2
export VERILOG_FILES            = $(abspath $(LOGIC_FLOW_DIR)/../rtl/bias_control.sv)
export SDC_FILE                 = $(LOGIC_FLOW_DIR)/bias_control.sdc
export SYNTH_HDL_FRONTEND       = slang

# Floorplan
# The platform's TopMetal straps need a core at least 54 um wide (PDN-0185),
# far more than the cells take. The power rings end 1.3 um from the die edge
# with the platform's 17.5 um margin, where their via stacks met the Metal3
# pins, so the margin is 20 um.
export DIE_AREA                 = 0 0 100 100
export CORE_AREA                = 20 20 80 80

# Corners
export CORNERS                  = slow fast
export HOLD_SLACK_MARGIN        = 0.1

# Clock tree
# The Liberty fanout limit of 8 also binds the clock buffers. Timing is
# repaired after global routing instead, at both corners.
export CTS_CLUSTER_SIZE         = 8
export CTS_BUF_DISTANCE         = 100
export SKIP_CTS_REPAIR_TIMING   = 1

# Routing
# With no FASTROUTE_TCL the floorplan applies ROUTING_LAYER_ADJUSTMENT in
# place of the platform script's 0.05.
export FASTROUTE_TCL            =
export ROUTING_LAYER_ADJUSTMENT = 0.3

# Fill without decaps
export FILL_CELLS               = sg13g2_fill_1 sg13g2_fill_2
