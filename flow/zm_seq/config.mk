# -----------------------------------------------------------------------------
# config.mk  zm_seq in the stock flow, ihp-sg13g2 at 1.2 V
# -----------------------------------------------------------------------------
# Read by $FLOW_HOME/Makefile from a copy in build/flow (flow/run.sh).

ZM_DIR := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))

export DESIGN_NAME     = zm_seq
export DESIGN_NICKNAME = zm_seq
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(ZM_DIR)/zm_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(ZM_DIR)/constraint.sdc
# the clock tree step re-reads the SDC; the flow unsets SDC_FILE by then
export ZM_SDC             = $(ZM_DIR)/constraint.sdc

# repair for both Liberty corners at once, not the typical one
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan: 20 flip-flops and ~100 gates, 1943 um2 of cells; the core is as small
# as the platform's grid allows (its TopMetal straps need 53.6 um each way, its ring
# 17.6 um a side; rows start on the 3.78 um grid): 113 sites by 15 rows, 63 % full
export DIE_AREA  = 0 0 89.76 94.50
export CORE_AREA = 17.76 18.90 72.00 75.60
export PLACE_DENSITY = 0.70
export MAKE_TRACKS   = $(ZM_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(ZM_DIR)/fastroute.tcl

# clock tree: Liberty's fanout limit of 8 holds on the clock too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# timing repair after the tree, with port delays from the tree's mean arrival
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL     = $(ZM_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT    = 100

# fillers only, no decap cells, as 'signoff help closing' advises for this platform
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
