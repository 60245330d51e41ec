# Repair on the built tree

# Read the port budgets against the propagated clock
set ::clock_tree_built 1
source $::env(COUNTER_SDC)

# Repair and legalise
log_cmd estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
log_cmd estimate_parasitics -placement
