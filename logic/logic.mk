LIBERTY_CORNERS := tt_025C_1v80 ss_n40C_1v60 ss_100C_1v60 ss_n40C_1v76 ff_100C_1v65 ff_100C_1v95
LOGIC := build/logic
DELAYS := $(foreach corner,$(LIBERTY_CORNERS),$(LOGIC)/delays_$(corner).txt)
FLOW := build/flow
ROUTED := $(FLOW)/results/sky130hd/sar_logic/base
REPLICA := $(LOGIC)/replica_slow.tcl $(LOGIC)/replica_fast.tcl
FLOW_INPUTS := $(LOGIC)/sar_logic.syn.v $(REPLICA) flow/run.sh flow/config.mk flow/sar_logic.sdc flow/post_cts.tcl flow/pre_grt.tcl \
  flow/conb_padding.tcl

.PHONY: logic logic-test flow

logic: $(LOGIC)/sar_logic.syn.v $(DELAYS) $(LOGIC)/sar_logic_cosim.vvp $(LOGIC)/sar_logic_gates.spice flow

flow: $(ROUTED)/6_final.spef

# the kit's stock ORFS flow, once a build and from scratch when one of its inputs changes (ORFS
# itself does not follow flow/config.mk); the flow bench reads its results
$(ROUTED)/6_final.spef: $(FLOW_INPUTS)
	rm -rf $(FLOW)
	mkdir -p $(FLOW)
	flow/run.sh $(FLOW) > $(FLOW)/run.log 2>&1 || { tail -30 $(FLOW)/run.log; exit 1; }
	tail -3 $(FLOW)/run.log
	test -s $@

$(ROUTED)/6_final.v: $(ROUTED)/6_final.spef
	test -s $@

$(LOGIC)/replica_%.tcl: flow/replica.tcl flow/replica_copy.v
	mkdir -p $(LOGIC)
	REPLICA_CORNER=$* sta -no_splash -exit flow/replica.tcl > $(LOGIC)/replica_$*.log
	test -s $@

$(LOGIC)/sar_logic.syn.v: rtl/sar_logic.sv logic/synth.tcl
	mkdir -p $(LOGIC)
	TMPDIR=/tmp yosys -q -l $(LOGIC)/synth.log -c logic/synth.tcl

$(LOGIC)/delays_%.txt: $(ROUTED)/6_final.spef logic/timing.tcl
	LIBERTY_CORNER=$* ROUTED=$(ROUTED) sta -no_splash -exit logic/timing.tcl > $(LOGIC)/timing_$*.log
	test -s $@

$(LOGIC)/sar_logic_cosim.v $(LOGIC)/sar_logic_cosim.spice: logic/cosim.py $(DELAYS)
	$(PYTHON) logic/cosim.py cosim

$(LOGIC)/sar_logic_cosim.vvp: $(LOGIC)/sar_logic_cosim.v rtl/sar_logic.sv
	iverilog -g2012 -o $@ $(LOGIC)/sar_logic_cosim.v rtl/sar_logic.sv

$(LOGIC)/sar_logic_gates.spice: logic/cosim.py $(ROUTED)/6_final.spef
	$(PYTHON) logic/cosim.py gates

logic-test: logic
	$(PYTHON) tests/logic/run.py --netlist rtl
	$(PYTHON) tests/logic/run.py --netlist gates
	$(PYTHON) tests/logic/run.py --netlist routed
