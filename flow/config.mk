# goasc_ctrl through the kit's stock OpenROAD-flow-scripts on ihp-sg13g2.
# Run by flow/run.sh (make flow): make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk
# WORK_HOME=build/flow. Every path here counts from this file, so the flow runs from any folder.
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ROOT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME     = goasc_ctrl
export DESIGN_NICKNAME = goasc_ctrl
export PLATFORM        = ihp-sg13g2

# Every module in rtl/, read at once by the flow's Yosys through its built-in slang
# frontend, as the synthesis check of make rtl does.
export VERILOG_FILES      = $(sort $(wildcard $(ROOT_DIR)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
# The SDC again after the clock tree (POST_CTS_TCL), under a name the stages keep.
export GOASC_SDC          = $(FLOW_DIR)/constraint.sdc
# ABC maps for the slow corner's fb_clk period (the platform would read it from the SDC).
export ABC_CLOCK_PERIOD_IN_PS = 4600
# Adders and comparators as the kit's gcd has them: each operator synthesised as a module of its
# own, mapped by ABC's delay script, and swappable in the floorplan. On the fb_clk adders
# (n_mod, the ramp's distances, the triangle's product and offset) this took the slow corner's
# worst slack after placement from -1.70 to -0.63 ns.
export SWAP_ARITH_OPERATORS  = 1
export OPENROAD_HIERARCHICAL = 1

# CORNERS
# Both corners in every stage: setup is repaired at the slow corner, hold at both.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 45
export PLACE_DENSITY    = 0.60
# Global placement neither timing- nor routability-driven: the routing demand is about a third of
# the tracks, and the timing repairs after placement and after the tree do the rest, in a third
# of the CPU time.
export GPL_TIMING_DRIVEN      = 0
export GPL_ROUTABILITY_DRIVEN = 0
export SKIP_REPORT_METRICS    = 1
# The platform's tracks miss the cells' grid (site 0.48 um wide, rows 9 x 0.42 um high), so pin
# access sees 1,461 distinct instance placements instead of 84 and runs several times longer.
export MAKE_TRACKS      = $(FLOW_DIR)/make_tracks.tcl

# CLOCK TREE
# Liberty's fanout limit of 8 binds the tree: at most 8 sinks a leaf buffer, and buffers
# every 100 um on the way from the root.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100
# Left to itself the tree is built of sg13g2_buf_16 alone (378 of them). sg13g2_buf_4 drives a
# leaf of 8 sinks or 100 um of trunk well enough: the tree's power after placement at default
# activity falls from 9.7 to 3.8 mW, and the skew grows from 0.13 to 0.20 ns.
export CTS_BUF_LIST       = sg13g2_buf_2 sg13g2_buf_4
# Port budgets follow the tree: the stock repair after CTS is skipped, and post_cts.tcl reads
# the SDC again with the tree built before it repairs.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN      = 0.05
export SETUP_SLACK_MARGIN     = 0.05
export TNS_END_PERCENT        = 10
# No rebuffering in setup repair: it put chains of 30 sg13g2_buf_1 in series on fb_clk paths
# (4 ns at the slow corner) while its own estimate improved (doc/failures.md).
export SETUP_MOVE_SEQUENCE    = unbuffer,sizeup,swap,clone

# ROUTING
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
# Fill without decaps: placed before detailed routing, the fill cells route clean.
export FILL_CELLS    = sg13g2_fill_1 sg13g2_fill_2
# Pin access runs once, in the global route stage, whose database keeps the access points
# (and updates them for the cells its repairs add); the detailed router reuses them and saves
# about 7 CPU-minutes. Antenna diodes go in through post_route.tcl, whose reruns do pin access.
export GOASC_ROUTE_ARGS   = -or_seed 42 -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5
export DETAILED_ROUTE_ARGS = $(GOASC_ROUTE_ARGS) -no_pin_access
export SKIP_ANTENNA_REPAIR_POST_DRT = 1
export POST_DETAIL_ROUTE_TCL = $(FLOW_DIR)/post_route.tcl

# The routed design is judged by flow/run.sh, one corner at a time; the flow's own make lvs is
# not used (it fails as installed).
