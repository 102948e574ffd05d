# ----------------------------------------------------------------------------
# post_cts.tcl : timing repair against the built clock tree
# ----------------------------------------------------------------------------

# The constraints are read again with propagated clocks. Repair then sees the latency of the built tree.
set ::clock_tree_built 1
source $::env(PIGRA_SDC)

# Repair and legalise
repair_timing_helper
detailed_placement
check_placement -verbose
