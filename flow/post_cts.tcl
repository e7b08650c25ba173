# ===========================================================================
# post_cts.tcl    port budgets on the built tree, then timing repair
# ===========================================================================

# The SDC is read again so that the port delays count from the tree's
# mean arrival; the flow has dropped SDC_FILE by this step.
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)

source $::env(SEQUENCER_FLOW)/padding.tcl
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
