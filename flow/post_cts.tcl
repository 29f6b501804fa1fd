# After the clock tree (config.mk: SKIP_CTS_REPAIR_TIMING = 1): the SDC read again with the tree built, so that its
# port delays count from the registers' mean clock arrival, then the stock repair and legalisation.
set ::clock_tree_built 1
source $::env(HAUVRA_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
