# cb_logic: the logic of cushion-bias (the search cb_sar and the taps' serial interface cb_cfg)
# through the stock ORFS flow on ihp-sg13g2.
# Run by flow/run.sh; paths count from this file's folder.

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME     = cb_logic
export DESIGN_NICKNAME = cb_logic
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(FLOW_DIR)/../rtl/cb_logic.sv $(FLOW_DIR)/../rtl/cb_sar.sv \
                            $(FLOW_DIR)/../rtl/cb_cfg.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
# the SDC again after the tree (SDC_FILE is unset by then)
export CB_LOGIC_SDC       = $(SDC_FILE)

# both extremes in every session; the flow repairs against each
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# core 131.52 x 132.3 um (274 sites, 35 rows) on the row grid, 20.16 and 22.68 um inside the
# die for the power ring; cells 6512 um2 after synthesis, 7145 um2 routed (reports of `make flow`)
export DIE_AREA  = 0 0 171.84 177.66
export CORE_AREA = 20.16 22.68 151.68 154.98
export PLACE_DENSITY = 0.50

# tracks on the cells' grid; routing layers at 0.3 adjustment
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# fanout 8 binds the tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# timing repair once the tree is built, with the port delays sourced again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN      = 0.05
export SETUP_SLACK_MARGIN     = 0.05

export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL   = 1

export OR_SEED = 1

# per-corner slack and the routing checks, for the bench
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/final_report.tcl
