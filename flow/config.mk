# ---------------------------------------------------------------------------
# config.mk  stock ORFS flow settings of lickstart_logic
# ---------------------------------------------------------------------------
# LICKSTART_ROOT is the project's root, given by the flow bench.
ifeq ($(LICKSTART_ROOT),)
$(error LICKSTART_ROOT is not set)
endif

# design
export PLATFORM           = asap7
export DESIGN_NAME        = lickstart_logic
export DESIGN_NICKNAME    = lickstart_logic
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(sort $(wildcard $(LICKSTART_ROOT)/rtl/*.sv))
export SDC_FILE           = $(LICKSTART_ROOT)/flow/lickstart_logic.sdc
export LICKSTART_SDC      = $(SDC_FILE)

# corners
export CORNER             = WC
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES     = $(BC_NLDM_LIB_FILES)

# floorplan
export DIE_AREA           = 0 0 50 50
export CORE_AREA          = 2.16 2.16 47.84 47.84
export PLACE_DENSITY      = 0.50

# timing repair
# The tree's own repair is skipped and done again in the hook below, after the
# SDC is read with the clocks propagated, so that port paths see the tree.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(LICKSTART_ROOT)/flow/post_cts.tcl
export HOLD_SLACK_MARGIN      = 20
export SETUP_SLACK_MARGIN     = 20

# figures
export POST_FINAL_REPORT_TCL  = $(LICKSTART_ROOT)/flow/figures.tcl
