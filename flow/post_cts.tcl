# ---------------------------------------------------------------------------
# post_cts.tcl  timing repair of lickstart_logic after the clock tree
# ---------------------------------------------------------------------------
# SDC_FILE is unset at this stage, so the SDC comes under its own name. It is
# read again with the tree built, so that its clocks are propagated before
# the repair.
set ::clock_tree_built 1
source $::env(LICKSTART_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
