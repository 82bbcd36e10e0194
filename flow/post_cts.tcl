# ==============================================================================
# post_cts.tcl        port budgets and timing repair on the built tree
# ==============================================================================

# The SDC is read again now that the tree exists, so the port delays count
# from each clock's mean arrival at its registers before timing is repaired.
set ::clock_tree_built 1
source $::env(DUCQ4_SDC)
estimate_parasitics -placement

repair_timing_helper

source $::env(DUCQ4_FLOW_DIR)/padding.tcl
detailed_placement
check_placement -verbose
