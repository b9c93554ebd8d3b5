# -----------------------------------------------------------------------------
# crossed.mk  Design runs at crossed corners, outside CI
# -----------------------------------------------------------------------------

CROSSED         := tests/crossed/crossed.toml
CROSSED_DIR     := build/crossed
CROSSED_JOBS    ?= 3
CROSSED_CORNERS := $(shell $(PYTHON) -c 'import tomllib; print(*(c["name"] for c in tomllib.load(open("$(CROSSED)", "rb"))["corner"]))')

# wake and startup take minutes a run, so they run at three crossings only
CROSSED_LONG    := ss_m40C_1v89 ss_m40C_1v71_rclow ff_m40C_1v71

.PHONY: crossed crossed-runs

# -----------------------------------------------------------------------------
# Runs, one result file a bench and corner
# -----------------------------------------------------------------------------

runs_of = $(foreach bench,$(1),$(foreach corner,$(2),$(CROSSED_DIR)/results/$(bench).$(corner).txt))

BIAS_RUNS    := $(call runs_of,bias_tb bias_temp,$(CROSSED_CORNERS))
SWITCH_RUNS  := $(call runs_of,chopper_timing chopper_ron sampler_tran sampler_ron,$(CROSSED_CORNERS))
MACRO_RUNS   := $(call runs_of,loop settle headroom,$(CROSSED_CORNERS)) \
                $(call runs_of,wake startup,$(CROSSED_LONG))
CROSSED_RUNS := $(BIAS_RUNS) $(SWITCH_RUNS) $(MACRO_RUNS)

bench_of  = $(word 1,$(subst ., ,$(1)))
corner_of = $(word 2,$(subst ., ,$(1)))

# A failed run leaves its output as .part and no result, which the summary
# reports as a failure.
$(BIAS_RUNS): $(CROSSED_DIR)/results/%.txt: cells/bias.spice tests/blocks/bias_run.py $(CROSSED)
	@mkdir -p $(@D)
	$(PYTHON) tests/blocks/bias_run.py $(call bench_of,$*).sp --config $(CROSSED) \
	  --corners $(call corner_of,$*) --folder $(CROSSED_DIR)/runs/$* > $@.part 2>&1 && mv $@.part $@

$(SWITCH_RUNS): $(CROSSED_DIR)/results/%.txt: cells/chopper.spice cells/sampler.spice tests/blocks/switch_corners.py $(CROSSED)
	@mkdir -p $(@D)
	$(PYTHON) tests/blocks/switch_corners.py tests/blocks/$(call bench_of,$*).sp --config $(CROSSED) \
	  --corner $(call corner_of,$*) --workdir $(CROSSED_DIR)/runs/$* > $@.part 2>&1 && mv $@.part $@

$(MACRO_RUNS): $(CROSSED_DIR)/results/%.txt: $(wildcard cells/*.spice benches/*.sp tests/crossed/*.sp) $(CROSSED)
	@mkdir -p $(@D)
	signoff sim $(CROSSED) $(call bench_of,$*) --corner $(call corner_of,$*) --schematic \
	  --out $(CROSSED_DIR)/runs/$* > $@.part 2>&1 && mv $@.part $@

crossed-runs: $(CROSSED_RUNS)

# -----------------------------------------------------------------------------
# All runs, then the summary against the limits
# -----------------------------------------------------------------------------

crossed: all
	-$(MAKE) -k -j$(CROSSED_JOBS) crossed-runs
	@$(PYTHON) tests/crossed/summary.py --limits signoff/ocavo_drive.limits.toml \
	  --out $(CROSSED_DIR)/summary.txt $(CROSSED_RUNS)
