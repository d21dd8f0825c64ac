# rubis logic through the stock ORFS flow on ihp-sg13g2; flow/run.sh drives it
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

# the logic's top and its sources; every file under rtl/ is read, the top picks the modules
export DESIGN_NAME = rubis_logic
export VERILOG_FILES = $(sort $(wildcard $(PROJECT_DIR)/rtl/*.sv))

export DESIGN_NICKNAME = rubis_logic
export PLATFORM = ihp-sg13g2
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export RUBIS_SDC = $(SDC_FILE)
export SYNTH_HDL_FRONTEND = slang

# repair at both corners, as timed
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# stock power ring on TopMetal1-2 needs a core of 100 um, 20 um inside the die
export DIE_AREA = 0 0 140 140
export CORE_AREA = 20 20 120 120

# port budgets follow the clock tree: the sdc is sourced again once it is built
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# liberty's fanout limit of 8 binds the tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# decap cells break M1.b next to some cells: fill cells only
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL = 1

export OR_SEED = 1
