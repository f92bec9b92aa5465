# ermlc_afc repair after the clock tree

# Reload the constraints
# The SDC sets propagated clocks once the tree is built, so the repair sees the real skew.
set ::clock_tree_built 1
source $::env(AFC_SDC_FILE)
estimate_parasitics -placement

# Repair setup and hold
repair_timing_helper

# Legalize the added buffers
detailed_placement
check_placement -verbose
