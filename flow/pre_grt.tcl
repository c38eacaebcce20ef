# ORFS PRE_GLOBAL_ROUTE_TCL: the tie cells' room for the legalisations after repair, then pin access
# with one access point a pin, which the flow's own pin access keeps, as the detailed router does
# (DETAILED_ROUTE_ARGS): the block is sparse, and three a pin took three times the CPU time
source [file join [file dirname [info script]] conb_padding.tcl]
pin_access -min_access_points 1
