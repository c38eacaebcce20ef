PYTHON ?= python3
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
CONFIG := signoff/sar_adc.toml
CORNER ?= tt_1v80_25c
JOBS ?= $(shell nproc)

.PHONY: all build netlists gds png converter reference compare check test signoff pending clean linearity plots

all: converter

build: netlists logic gds

netlists: cells/sar_cdac.spice benches/converter.sp

cells/sar_cdac.spice: cells/gen_cdac.py
	$(PYTHON) cells/gen_cdac.py

benches/converter.sp benches/converter_20m.sp benches/power.sp benches/timeout_residue.sp: benches/gen_converter.py sar/measure.py
	$(PYTHON) benches/gen_converter.py

gds: build/gds/sar_cdac.gds

build/gds/sar_cdac.gds: layout/sar_cdac.py cells/sar_dac_switches.spice sizing/kit.py
	$(PYTHON) layout/sar_cdac.py

png: doc/sar_cdac_layout.png

doc/sar_cdac_layout.png: build/gds/sar_cdac.gds layout/sar_cdac_png.py
	$(KLAYOUT_PYTHON) layout/sar_cdac_png.py $< $@

include logic/logic.mk
include crossings/crossings.mk

converter: build
	signoff sim $(CONFIG) converter --corner $(CORNER) --samples 0 --out build/sim/converter
	sed -n '/^conversion/,$$p' build/sim/converter/spec/converter/$(CORNER)/command.log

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

# the array's configuration runs beside the converter's, on the cores that its last runs leave idle
signoff: build
	status=0; \
	signoff run -j 2 signoff/sar_cdac.toml > build/sar_cdac.signoff.log 2>&1 & array=$$!; \
	signoff run -j $(JOBS) $(CONFIG) || status=1; \
	wait $$array || status=1; cat build/sar_cdac.signoff.log; exit $$status

pending:
	@echo "signoff/pending (open rows and parts not yet built):"
	@cat signoff/pending

check: test signoff pending

clean:
	rm -rf build
