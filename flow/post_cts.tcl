# ============================================================================
# post_cts.tcl    port budgets on the built tree, then timing repair
# ============================================================================

# The SDC counts port delays from the registers' mean clock arrival, which
# exists only once the tree is built, so it is read again here.
set ::clock_tree_built 1
source $::env(CONTROLLER_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
