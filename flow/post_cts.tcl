# the port budgets follow the tree once it is built
set ::clock_tree_built 1
read_sdc $::env(RX_CORE_SDC)

# Hold only: the slow corner misses setup by about 10 ns in the DFE chain and 0.7 ns in the ones
# count, and setup repair moved the worst slack by 40 ps in seven minutes.
repair_timing_helper -hold
detailed_placement
check_placement -verbose
