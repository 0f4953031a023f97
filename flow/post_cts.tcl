# the stock flow unsets SDC_FILE in this stage, so the constraints come in as TALWAKE_SDC
set ::clock_tree_built 1
source $::env(TALWAKE_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
