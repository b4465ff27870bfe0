# ORFS unsets SDC_FILE before this step, so the constraints come in under CAL_SDC.
set ::clock_tree_built 1
source $::env(CAL_SDC)
repair_timing_helper
detailed_placement
