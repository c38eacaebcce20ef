# ORFS PRE_DETAIL_PLACE_TCL and PRE_CTS_TCL, and sourced by pre_grt.tcl: on sky130hd a conb_1 beside
# some cells breaks npc.2, so it gets a site of room either side at every legalisation
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
