# port budgets onto the built tree
# SDC_FILE is no longer set at this stage, so the constraints come in under HOWLER_SDC.
set ::clock_tree_built 1
source $::env(HOWLER_SDC)
estimate_parasitics -placement

# timing repair at both corners
repair_timing_helper
detailed_placement
check_placement -verbose
