FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))

export PLATFORM = asap7
export DESIGN_NAME = rx_core
export DESIGN_NICKNAME = rx_core

export VERILOG_FILES = $(sort $(wildcard $(PROJECT_DIR)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/rx_core.sdc
export RX_CORE_SDC = $(FLOW_DIR)/rx_core.sdc

# corners
export CORNER = WC
# the logic's cells take the threshold flavour of the analog blocks
export ASAP7_USE_VT = LVT
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# word clock buffer after the divider
export POST_SYNTH_TCL = $(FLOW_DIR)/word_clock.tcl

# floorplan
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.50

# placement
export GPL_TIMING_DRIVEN = 0
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# timing repair after the tree, with the port budgets taken from it, and again after global routing
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN = 15
# The repair aims 10 ps past the constraints, because the detailed route's parasitics move the
# slack from the global route's estimate that it works on (+1.1 ps after the repair of run 5,
# +8.7 ps once routed)
export SETUP_SLACK_MARGIN = 10

# the buffering of high-fanout nets aims 20 % below each slew and capacitance limit, since the
# detailed route's parasitics add to the global route's estimate that the repair works on
export SLEW_MARGIN = 20
export CAP_MARGIN = 20
