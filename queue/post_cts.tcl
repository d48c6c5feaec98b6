# ----------------------------------------------------------------------
# post_cts.tcl  Port budgets from the built clock tree, then repair
# ----------------------------------------------------------------------
#
# Run by the flow as POST_CTS_TCL. SDC_FILE is unset by this step, so
# queue/config.mk passes the SDC as QUEUE_SDC.

set ::clock_tree_built 1
source $::env(QUEUE_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
