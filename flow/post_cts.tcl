# ORFS POST_CTS_TCL: once the tree of STEP is built, the SDC again with VALID, pointer[11] and DONE
# as propagated clocks, then setup and hold repair and a legal placement
set ::clock_tree_built 1
source $::env(SAR_SDC)
repair_timing_helper
detailed_placement
