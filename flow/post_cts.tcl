# Timing repair against the built clock tree

# The port delays count from the mean clock arrival at the registers, which
# exists only now, so the constraints are read again before the repair.
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
