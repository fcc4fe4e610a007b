# ----------------------------------------------------------------
# post_cts.tcl
# Port budgets on the built tree, then timing repair
# ----------------------------------------------------------------

# The port budgets count from the tree's arrival, so the SDC is read again
# once the tree exists and the flow's own repair after the tree is skipped.
set ::clock_tree_built 1
read_sdc $::env(ENCODER_SDC)
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
