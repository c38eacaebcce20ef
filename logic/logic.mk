LIBERTY_CORNERS := tt_025C_1v80 ss_n40C_1v60 ss_100C_1v60 ff_100C_1v95
LOGIC := build/logic
DELAYS := $(foreach corner,$(LIBERTY_CORNERS),$(LOGIC)/delays_$(corner).txt)

.PHONY: logic logic-test

logic: $(LOGIC)/sar_logic.syn.v $(DELAYS) $(LOGIC)/sar_logic_cosim.vvp $(LOGIC)/sar_logic_gates.spice

$(LOGIC)/sar_logic.syn.v: rtl/sar_logic.sv logic/synth.tcl
	mkdir -p $(LOGIC)
	TMPDIR=/tmp yosys -q -l $(LOGIC)/synth.log -c logic/synth.tcl

$(LOGIC)/delays_%.txt: $(LOGIC)/sar_logic.syn.v logic/timing.tcl
	LIBERTY_CORNER=$* sta -no_splash -exit logic/timing.tcl > $(LOGIC)/timing_$*.log
	test -s $@

$(LOGIC)/sar_logic_cosim.v $(LOGIC)/sar_logic_cosim.spice: logic/cosim.py $(DELAYS)
	$(PYTHON) logic/cosim.py cosim

$(LOGIC)/sar_logic_cosim.vvp: $(LOGIC)/sar_logic_cosim.v rtl/sar_logic.sv
	iverilog -g2012 -o $@ $(LOGIC)/sar_logic_cosim.v rtl/sar_logic.sv

$(LOGIC)/sar_logic_gates.spice: logic/cosim.py $(LOGIC)/sar_logic.syn.v
	$(PYTHON) logic/cosim.py gates

logic-test: logic
	$(PYTHON) tests/logic/run.py --netlist rtl
	$(PYTHON) tests/logic/run.py --netlist gates
