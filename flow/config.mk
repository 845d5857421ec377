# ORFS configuration of the sequencer logsense_seq on ihp-sg13g2

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ROOT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = logsense_seq
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES      = $(ROOT_DIR)/rtl/logsense_seq.sv
export SDC_FILE           = $(FLOW_DIR)/logsense_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# The minimum waits are counted in clocks of this period, which must be the constraints' clk_period.
# flow/run.sh compares the two with flow/period.py before synthesis and stops when they differ.
export VERILOG_TOP_PARAMS = CLOCK_PERIOD_NS 20

# repair and report at both corners, not the platform's typical one alone
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# small block inside the platform's power ring
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.50

# A site of space beside each cell eases the detailed router's pin access.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# repair margins, ns
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT    = 100

export MAKE_TRACKS   = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# The kit's decap cells can break M1.b beside routed wires, so the gaps get plain fillers.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/final_slack.tcl

# two threads, fixed router seed
export NUM_CORES = 2
export OR_SEED   = 7
