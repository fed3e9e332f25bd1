# -----------------------------------------------------------------------------
# post_cts.tcl  timing repair once the clock tree is built
# -----------------------------------------------------------------------------
# The port delays follow the tree's mean arrival, so the SDC is read again now
# that the tree exists, and only then is timing repaired at both corners.
set ::clock_tree_built 1
source $::env(ZM_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
