# Timing repair with the built tree

# SDC_FILE is unset at this stage, so the SDC comes from a name of our own.
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)

estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
