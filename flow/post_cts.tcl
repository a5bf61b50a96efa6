set ::clock_tree_built 1
source $::env(CAL_SDC)

# The SDC sets the output loads again, and OpenSTA times them wrongly until
# the parasitics are estimated once more.
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
