CROSSING_CONFIG := crossings/sar_adc_crossings.toml
CROSSING_BENCHES := sampler comparator dac_settle clock_timeout timeout_residue
CROSSINGS := ss_1v98_m40c_rchigh ff_1v62_85c_rclow ss_1v62_m40c_rclow ff_1v98_85c_rchigh
CROSSING_JOBS ?= 2
CROSSING_RUNS := build/crossings

# configuration, corner and supply of each crossing
crossing_ss_1v98_m40c_rchigh := $(CONFIG) --corner ss_1v62_m40c --at vdd=1.98
crossing_ff_1v62_85c_rclow := $(CONFIG) --corner ff_1v98_85c --at vdd=1.62
crossing_ss_1v62_m40c_rclow := $(CROSSING_CONFIG) --corner ss_1v62_m40c_rclow
crossing_ff_1v98_85c_rchigh := $(CROSSING_CONFIG) --corner ff_1v98_85c_rchigh

.PHONY: crossings crossing-runs

crossings: netlists logic gds
	rm -rf $(CROSSING_RUNS)
	$(MAKE) --no-print-directory -j$(CROSSING_JOBS) crossing-runs
	$(PYTHON) crossings/table.py $(CROSSING_RUNS) --crossings $(CROSSINGS) --benches $(CROSSING_BENCHES) \
		--configs $(CONFIG) $(CROSSING_CONFIG)

crossing-runs: $(foreach crossing,$(CROSSINGS),$(foreach bench,$(CROSSING_BENCHES),$(CROSSING_RUNS)/$(crossing)/$(bench)/status))

# a missed bound or a failed run still writes its status, so that every run is made and tabled
$(CROSSING_RUNS)/%/status: run = $(subst /, ,$*)
$(CROSSING_RUNS)/%/status: setting = $(crossing_$(word 1,$(run)))
$(CROSSING_RUNS)/%/status:
	mkdir -p $(@D)
	signoff sim $(word 1,$(setting)) $(word 2,$(run)) $(wordlist 2,9,$(setting)) --out $(@D)/sim > $(@D)/sim.log 2>&1; \
		echo $$? > $@
	@echo "$*: exit $$(cat $@), $$(grep -c '^row .*, met' $(@D)/sim.log) rows met, $$(grep -c '^row .*, missed' $(@D)/sim.log) missed"
