# Timing repair after the clock tree

# Read the SDC again with the tree built, so that repair times every clock as propagated. ORFS has unset
# SDC_FILE by this stage, so the path comes in as RX_CORE_SDC.
set ::clock_tree_built 1
source $::env(RX_CORE_SDC)
estimate_parasitics -placement

# repair and legalise
repair_timing_helper
detailed_placement
check_placement -verbose
