# =============================================================================
# post_cts.tcl      timing repair once the clock tree is built
# =============================================================================
# The flow has unset SDC_FILE by this step, so the constraints come by their own
# name and are read again with propagated clocks.
set ::clock_tree_built 1
source $::env(WAKE_SEQ_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
