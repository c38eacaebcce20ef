PYTHON ?= python3
CONFIG := signoff/sar_adc.toml
CORNER ?= tt_1v80_25c

.PHONY: all build netlists converter check test signoff pending clean

all: converter

build: netlists logic

netlists: cells/sar_cdac.spice benches/converter.sp

cells/sar_cdac.spice: cells/gen_cdac.py
	$(PYTHON) cells/gen_cdac.py

benches/converter.sp benches/converter_20m.sp benches/power.sp: benches/gen_converter.py sar/measure.py
	$(PYTHON) benches/gen_converter.py

include logic/logic.mk
include crossings/crossings.mk

converter: build
	signoff sim $(CONFIG) converter --corner $(CORNER) --samples 0 --out build/sim/converter
	sed -n '/^conversion/,$$p' build/sim/converter/spec/converter/$(CORNER)/post.log

test: build
	$(PYTHON) -m pytest -q tests
	$(MAKE) logic-test

signoff: build
	signoff run $(CONFIG)

pending:
	@echo "signoff/pending (open rows and parts not yet built):"
	@cat signoff/pending

check: test signoff pending

clean:
	rm -rf build
