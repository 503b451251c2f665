# ------------------------------------------------------------------
# post_cts.tcl  port budgets and timing repair after the clock tree
# ------------------------------------------------------------------

# The flow has dropped SDC_FILE by this stage, so the constraints are
# read again from SEQUENCER_SDC to count the budgets from the built tree.
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
