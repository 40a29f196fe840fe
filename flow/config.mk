# ============================================================================
# config.mk
# ORFS configuration of the giraz sequencer
# ============================================================================

# ---- design -----------------------------------------------------------------------
export DESIGN_NAME        = giraz_seq
export DESIGN_NICKNAME    = giraz_seq
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(GIRAZ_ROOT)/rtl/giraz_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(GIRAZ_ROOT)/flow/giraz_seq.sdc

# The SDC is sourced again after the clock tree, when SDC_FILE is no longer set.
export GIRAZ_SDC          = $(SDC_FILE)

# ---- corners ----------------------------------------------------------------------
KIT_LIB                   = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES      = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES          = $(TYP_LIB_FILES)

# ---- supply ------------------------------------------------------------------------
# The cells sit on VDD_SEQ behind pgate's header, so the grid and the block's
# supply pin take that name. flow/run.sh writes the grid script.
export PDN_TCL            = $(GIRAZ_PDN_TCL)
export PWR_NETS_VOLTAGES  = VDD_SEQ 1.2

# ---- floorplan and placement ------------------------------------------------------
export CORE_UTILIZATION   = 30
export PLACE_DENSITY      = 0.60
export MAKE_TRACKS        = $(GIRAZ_ROOT)/flow/make_tracks.tcl

# ---- timing repair ----------------------------------------------------------------
export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN  = 0.1
export TNS_END_PERCENT    = 100

# ---- clock tree -------------------------------------------------------------------
# Liberty's fanout limit of 8 binds the tree's leaves, and the root needs a
# buffer distance or it drives every cluster itself.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# Port delays follow the built tree, so repair runs after the SDC is sourced
# again in the post-tree hook.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL       = $(GIRAZ_ROOT)/flow/post_cts.tcl

# ---- routing and fill -------------------------------------------------------------
export FASTROUTE_TCL      = $(GIRAZ_ROOT)/flow/fastroute.tcl

# Decap cells are left out of the fill, because they break spacing once
# placed after detailed routing.
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
