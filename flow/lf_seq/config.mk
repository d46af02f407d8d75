# ============================================================================
# config.mk    ORFS design configuration of lf_seq
# ============================================================================

export DESIGN_NAME  = lf_seq
export PLATFORM     = ihp-sg13g2

# Synthesis is the project's own (rtl/synth.tcl), so the flow starts from
# its netlist and keeps its don't-use list. LF_NETLIST is set by mk/flow.mk.
export VERILOG_FILES       = $(LF_NETLIST)
export SYNTH_NETLIST_FILES = $(LF_NETLIST)
export SDC_FILE            = $(DESIGN_DIR)/constraint.sdc

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

# The kit's own Liberty, as in synthesis, in place of the platform's older
# copy.
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

# The core is about twice the cell area, because the platform's TopMetal
# straps need some 54 um in each direction (PDN-0185 below that). Its corner
# sits on the site and row grid, and the margin holds the power ring.
export DIE_AREA    = 0 0 91.68 94.50
export CORE_AREA   = 17.76 18.90 73.92 75.60
export MAKE_TRACKS = $(DESIGN_DIR)/make_tracks.tcl

# ----------------------------------------------------------------------------
# Clock tree
# ----------------------------------------------------------------------------

# Liberty's fanout limit of 8 holds on the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ----------------------------------------------------------------------------
# Routing and fill
# ----------------------------------------------------------------------------

export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl

# Filler cells only. The stock list adds decap cells, which the flow places
# after detailed routing and which would add their leakage to the power-down
# current of the switched supply.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

export POST_FINAL_REPORT_TCL = $(DESIGN_DIR)/final_exit.tcl
