# ------------------------------------------------------------------
# Makefile   benches, tests and sign-off of the phase shifter
# ------------------------------------------------------------------
CONFIG  = signoff/phase_shifter.toml
CORNER ?= tt
BENCHES = ac select power wake change ripple standby bias model decoder
PYTHON ?= python3

# ------------------------------------------------------------------
# Crossings, outside CI
# ------------------------------------------------------------------
CROSSING_CONFIG  = crossings/phase_shifter.toml
CROSSING_CORNERS = ss_low_hot ff_low_hot_low_supply ff_high_cold \
                   ss_high_cold_high_supply ff_high_hot_low_supply ss_low_cold
CROSSING_BENCHES = change select ac bias
CROSSING_SAMPLED = select
CROSSING_JOBS   ?= 4
CROSSING_SAMPLES ?=
CROSSING_RUNS    = $(foreach bench,$(CROSSING_SAMPLED),\
                     $(foreach corner,$(CROSSING_CORNERS),build/crossings/samples/$(bench).$(corner).log)) \
                   $(foreach bench,$(CROSSING_BENCHES),\
                     $(foreach corner,$(CROSSING_CORNERS),build/crossings/$(bench).$(corner).log))

.PHONY: select test setup signoff flow logic layout layout-png crossings crossing-runs $(BENCHES) \
        p1db noise model-band plots plot-runs

# ------------------------------------------------------------------
# Main job and tests
# ------------------------------------------------------------------
select: setup layout
	signoff sim $(CONFIG) select --corner $(CORNER)

test: setup layout
	$(PYTHON) -m pytest -q tests
	@status=0; \
	for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
	  mkdir -p build; \
	  signoff run $$config 2>&1 | tee build/$$(basename $$config .toml).log; \
	  verdict=$$(tail -n 1 build/$$(basename $$config .toml).log); \
	  case "$$verdict" in \
	    "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; \
	    *) echo "test: $$config ended with '$$verdict'"; status=1 ;; \
	  esac; \
	done; \
	echo "--- signoff/pending"; cat signoff/pending; \
	exit $$status

setup:
	@$(PYTHON) -c "import numpy, klayout.db, matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt
	@command -v ngspice >/dev/null || { echo "setup: ngspice is not on PATH"; exit 1; }
	@command -v signoff >/dev/null || { echo "setup: signoff is not on PATH"; exit 1; }

# ------------------------------------------------------------------
# One bench at one corner, and the whole sign-off
# ------------------------------------------------------------------
$(filter-out select,$(BENCHES)): setup layout
	signoff sim $(CONFIG) $@ --corner $(CORNER)

signoff: setup layout
	signoff run $(CONFIG)

# ------------------------------------------------------------------
# Decoder through the stock OpenROAD flow
# ------------------------------------------------------------------
flow:
	signoff sim $(CONFIG) flow

# ------------------------------------------------------------------
# Decoder RTL benches
# ------------------------------------------------------------------
logic:
	signoff sim $(CONFIG) logic

# ------------------------------------------------------------------
# Core layout and its picture
# ------------------------------------------------------------------
layout:
	$(PYTHON) layout/ps_core.py build/gds/ps_core.gds

layout-png: setup layout
	$(PYTHON) doc/plots.py --only layout

# ------------------------------------------------------------------
# Shortest bench of each block at every crossing
# ------------------------------------------------------------------
crossings: setup layout
	rm -rf build/crossings
	$(MAKE) --no-print-directory -j $(CROSSING_JOBS) crossing-runs
	$(PYTHON) crossings/table.py --config $(CROSSING_CONFIG) --runs build/crossings --output doc/crossings.md

crossing-runs: $(CROSSING_RUNS)

# A missed row makes signoff exit 1, so the status is kept for the table
# script, which fails on anything but a run that printed its figures.
# These runs leave out the rows with mismatch samples.
build/crossings/%.log:
	@mkdir -p $(@D)
	signoff sim $(CROSSING_CONFIG) $(firstword $(subst ., ,$*)) --corner $(lastword $(subst ., ,$*)) \
	  $(if $(filter ac.% select.%,$*),--samples 0) -j 1 --out build/crossings/$* > $@.part 2>&1; \
	echo $$? > build/crossings/$*.status
	@mv $@.part $@

# The same bench with the samples of its rows that have any, here the 30
# of gain_samples in the crossing configuration (CROSSING_SAMPLES=2 for a
# quick look, which the table then names). The shorter stem makes make
# take this rule for build/crossings/samples/.
build/crossings/samples/%.log:
	@mkdir -p $(@D)
	signoff sim $(CROSSING_CONFIG) $(firstword $(subst ., ,$*)) --corner $(lastword $(subst ., ,$*)) \
	  $(if $(CROSSING_SAMPLES),--samples $(CROSSING_SAMPLES)) -j 1 --out build/crossings/samples/$* > $@.part 2>&1; \
	echo $$? > build/crossings/samples/$*.status
	@mv $@.part $@

# ------------------------------------------------------------------
# Typical RF figures and datasheet plots, outside CI
# ------------------------------------------------------------------
CURVE_CONFIG = curves/phase_shifter.toml
PLOT_CORNERS = tt ss_hot ff_hot
PLOT_BENCHES = ac wake ripple
PLOT_JOBS   ?= 2
PLOT_RUNS    = $(foreach bench,$(PLOT_BENCHES),\
                 $(foreach corner,$(PLOT_CORNERS),build/plots/$(bench).$(corner).log))

p1db noise: setup layout
	signoff sim $(CURVE_CONFIG) $@ --corner $(CORNER) --out build/curves/$@

# every locked corner, one after the other
model-band: setup layout
	@for corner in tt ss_cold ss_hot ff_hot; do \
	  signoff sim $(CURVE_CONFIG) model_band --corner $$corner --out build/curves/model_band.$$corner \
	    || exit 1; \
	done

plots: setup layout
	rm -rf build/plots
	@mkdir -p build/plots
	@echo "$$(git rev-parse --short HEAD)$$(git status --porcelain -- spice benches layout signoff | grep -q . \
	  && echo ' with local changes')" > build/plots/commit
	$(MAKE) --no-print-directory -j $(PLOT_JOBS) plot-runs
	$(PYTHON) doc/plots.py --runs build/plots --corners $(PLOT_CORNERS) --output doc

plot-runs: $(PLOT_RUNS)

build/plots/%.log:
	@mkdir -p $(@D)
	signoff sim $(CONFIG) $(firstword $(subst ., ,$*)) --corner $(lastword $(subst ., ,$*)) \
	  $(if $(filter ac.%,$*),--samples 0) -j 1 --out build/plots/$* > $@.part 2>&1 \
	  || { tail -n 5 $@.part; exit 1; }
	@mv $@.part $@
