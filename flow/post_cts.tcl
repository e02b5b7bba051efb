# Timing repair after the clock tree

# ORFS has unset SDC_FILE by now, so the constraints come in under their own name
set ::clock_tree_built 1
source $::env(MOTNULL_SDC)

estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
