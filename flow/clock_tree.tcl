# PORT BUDGETS ON THE BUILT TREE
# Reading the SDC again sets the output loads anew, so the placement parasitics are estimated again
# before the repair.
set ::clock_tree_built 1
source $::env(MURVA_SDC)
estimate_parasitics -placement

# REPAIR
repair_timing_helper
detailed_placement
check_placement -verbose
