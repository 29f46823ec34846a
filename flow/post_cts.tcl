# Constraints again with the tree built, then the timing repair that the
# stock CTS step skips. SDC_FILE is no longer set at this step.
set ::clock_tree_built 1
source $::env(CONTROL_SDC)
repair_timing_helper
detailed_placement
