PYTHON ?= python3
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
CONFIG := signoff/sar_adc.toml
CORNER ?= tt_1v80_25c
JOBS ?= $(shell nproc)

.PHONY: all build netlists gds png converter sim reference compare check test signoff pending clean linearity plots

all: converter

build: netlists logic gds

netlists: cells/sar_cdac.spice benches/converter.sp

cells/sar_cdac.spice: cells/gen_cdac.py
	$(PYTHON) cells/gen_cdac.py

benches/converter.sp benches/converter_20m.sp benches/power.sp benches/timeout_residue.sp: benches/gen_converter.py sar/measure.py
	$(PYTHON) benches/gen_converter.py

# the drawn blocks beside the array, each with its own configuration
DRAWN := sar_comparator sar_bootstrap sar_dac_switches
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

gds: build/gds/sar_cdac.gds $(DRAWN:%=build/gds/%.gds) $(DRAWN:%=build/lvs/%.spice)

build/gds/sar_cdac.gds: layout/sar_cdac.py cells/sar_dac_switches.spice sizing/kit.py
	$(PYTHON) layout/sar_cdac.py

# the Magic scripts
build/gds/%.gds: layout/%.tcl
	mkdir -p build/gds
	$(MAGIC) $< > build/gds/$*.log 2>&1 || { tail -20 build/gds/$*.log; exit 1; }
	test -s $@

build/gds/sar_dac_switches.gds: layout/sar_dac_switches.py layout/sar_cdac.py cells/sar_dac_switches.spice sizing/kit.py
	$(PYTHON) layout/sar_dac_switches.py

# the schematics that LVS compares, without the estimated wire loads
build/lvs/%.spice: cells/%.spice cells/lvs_schematic.py
	$(PYTHON) cells/lvs_schematic.py $*

png: doc/sar_cdac_layout.png $(DRAWN:%=doc/%_layout.png)

doc/%_layout.png: build/gds/%.gds layout/layout_png.py
	$(KLAYOUT_PYTHON) layout/layout_png.py $< $@

include logic/logic.mk
include crossings/crossings.mk

converter: build
	signoff sim $(CONFIG) converter --corner $(CORNER) --samples 0 --out build/sim/converter
	sed -n '/^conversion/,$$p' build/sim/converter/spec/converter/$(CORNER)/command.log

# any one bench at any corner: make sim BENCH=comparator CORNER=ss_1v62_m40c
sim: build
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0 --out build/sim/$(BENCH)

# the converter at a 10 ps largest step, and its agreement with the committed deck
reference: build
	$(PYTHON) benches/gen_converter.py --reference
	signoff sim build/reference/reference.toml converter_reference --corner $(CORNER) --samples 0 --out build/sim/reference

compare: converter reference
	$(PYTHON) benches/compare_reference.py build/sim/converter/spec/converter/$(CORNER)/converter build/sim/reference/spec/converter_reference/$(CORNER)

test: build
	$(PYTHON) -m pytest -q tests
	$(MAKE) logic-test

# the model's full-code DNL and INL at each corner, from the parameters of the last signoff run
linearity:
	$(PYTHON) model/linearity_report.py build/signoff/sar_adc/spec/converter

# the datasheet's plots, from the last signoff run and make linearity
plots: png
	$(PYTHON) doc/plots.py

# the drawn blocks' configurations run beside the converter's, on the cores that its last runs leave idle
signoff: build
	status=0; pids=""; \
	for cell in sar_cdac $(DRAWN); do \
	  signoff run -j 1 signoff/$$cell.toml > build/$$cell.signoff.log 2>&1 & pids="$$pids $$!"; \
	done; \
	signoff run -j $(JOBS) $(CONFIG) || status=1; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for cell in sar_cdac $(DRAWN); do cat build/$$cell.signoff.log; done; exit $$status

pending:
	@echo "signoff/pending (open rows and parts not yet built):"
	@cat signoff/pending

check: test signoff pending

clean:
	rm -rf build
