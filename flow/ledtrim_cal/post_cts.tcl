# Ledtrim calibration logic timing repair

# Read the constraints against the built tree
set ::clock_tree_built 1
source $::env(LEDTRIM_SDC)
estimate_parasitics -placement

# Repair and legalise
repair_timing_helper
detailed_placement
check_placement -verbose
