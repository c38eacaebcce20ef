# ORFS design configuration of sar_logic on sky130hd, read by flow/run.sh (make -C $FLOW_HOME DESIGN_CONFIG=...)
FLOW_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)
LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = sar_logic
export DESIGN_NICKNAME = sar_logic
export PLATFORM = sky130hd
# one thread: the block is small, and CPU time is what CI counts
export NUM_CORES = 1

# the netlist of logic/synth.tcl, which the power bench runs as transistors and the converter's
# path delays come from; ORFS's own synthesis put VALID two or three gates ahead of the latches
export VERILOG_FILES = $(FLOW_ROOT)/rtl/sar_logic.sv
export SYNTH_NETLIST_FILES = $(FLOW_ROOT)/build/logic/sar_logic.syn.v
export SDC_FILE = $(FLOW_ROOT)/flow/sar_logic.sdc
# the SDC again after the tree is built (SDC_FILE is unset by then)
export SAR_SDC = $(FLOW_ROOT)/flow/sar_logic.sdc
# the delay of the clock generator's copy of the logic path, which the SDC reads
export SAR_REPLICA_DIR = $(FLOW_ROOT)/build/logic

# repair at both Liberty corners that the flow bench times
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN = 0.05

# port budgets follow the tree: the SDC is read again after it, then timing is repaired
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_ROOT)/flow/post_cts.tcl

# about 150 cells of 1500 um2 from synthesis, 1800 um2 after repair: 75% of a 50 um core, which
# routes clean in four passes (a 60 um core gave 55% and routed in three)
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5 5 55 55
export PLACE_DENSITY = 0.75

# no buffers at the ports: kit buffers of the converter drive and take them at the block's edge,
# and a buffer would add to VALID's path to UP and DN and to the comparator outputs' race with VALID
export DONT_BUFFER_PORTS = 1

# a site of room either side of each tie cell at every legalisation (npc.2), see conb_padding.tcl
export PRE_DETAIL_PLACE_TCL = $(FLOW_ROOT)/flow/conb_padding.tcl
export PRE_CTS_TCL = $(FLOW_ROOT)/flow/conb_padding.tcl

# pin access is most of routing's CPU time: one access point a pin (see pre_grt.tcl)
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_ROOT)/flow/pre_grt.tcl
export DETAILED_ROUTE_ARGS = -min_access_points 1 -droute_end_iter 64 -verbose 1
