# ---------------------------------------------------------------------------
# config.mk : ORFS settings of remcdr_ctrl on ihp-sg13g2
# ---------------------------------------------------------------------------
export DESIGN_NAME     = remcdr_ctrl
export DESIGN_NICKNAME = remcdr_ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(sort $(wildcard $(REMCDR_ROOT)/rtl/*.sv))
export SDC_FILE           = $(REMCDR_ROOT)/flow/remcdr_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# abc maps against the slow corner, where setup binds, and aims at rx_clk.
# The platform would take the typical corner and the first period in the
# SDC (ref_clk, 8 ns).
export LIB_FILES              = $(SLOW_LIB_FILES)
export ABC_CLOCK_PERIOD_IN_PS = 4000

# ---------------------------------------------------------------------------
# Corners
# ---------------------------------------------------------------------------
export CORNERS            = slow fast
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.10
export TNS_END_PERCENT    = 100

# ---------------------------------------------------------------------------
# Floorplan and placement
# ---------------------------------------------------------------------------
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(REMCDR_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL    = $(REMCDR_ROOT)/flow/fastroute.tcl

# ---------------------------------------------------------------------------
# Clock tree
# ---------------------------------------------------------------------------
# Liberty allows a fanout of 8, and the tree is held to it too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ---------------------------------------------------------------------------
# Fill
# ---------------------------------------------------------------------------
# Fillers go in after detailed routing, so the router's antenna diodes find
# room, and without the platform's decaps
export FILL_CELLS            = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL              = 1
export POST_FINAL_REPORT_TCL = $(REMCDR_ROOT)/flow/corner_report.tcl
