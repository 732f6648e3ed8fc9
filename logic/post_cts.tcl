# =============================================================================
# post_cts.tcl    port budgets and timing repair after the clock tree
# =============================================================================

set ::clock_tree_built 1
source $::env(LOGIC_SDC)

repair_timing_helper
detailed_placement
