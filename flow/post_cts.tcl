# the port budgets follow the tree once it is built
set ::clock_tree_built 1
read_sdc $::env(RX_CORE_SDC)

# The stock repair of setup and hold runs here, after the budgets, instead of inside the clock tree
# step, where it would repair against the budgets of the ideal clocks.
repair_timing_helper
detailed_placement
check_placement -verbose
