# ------------------------------------------------------------------
# Makefile   benches, tests and sign-off of the phase shifter
# ------------------------------------------------------------------
CONFIG  = signoff/phase_shifter.toml
CORNER ?= tt
BENCHES = ac select wake ripple standby bias
PYTHON ?= python3

.PHONY: select test setup signoff layout layout-png $(BENCHES)

# ------------------------------------------------------------------
# Main job and tests
# ------------------------------------------------------------------
select: setup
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
	@$(PYTHON) -c "import numpy, klayout.db" 2>/dev/null || $(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt
	@command -v ngspice >/dev/null || { echo "setup: ngspice is not on PATH"; exit 1; }
	@command -v signoff >/dev/null || { echo "setup: signoff is not on PATH"; exit 1; }

# ------------------------------------------------------------------
# One bench at one corner, and the whole sign-off
# ------------------------------------------------------------------
$(filter-out select,$(BENCHES)): setup
	signoff sim $(CONFIG) $@ --corner $(CORNER)

signoff: setup
	signoff run $(CONFIG)

# ------------------------------------------------------------------
# Core layout and its picture
# ------------------------------------------------------------------
layout:
	$(PYTHON) layout/ps_core.py build/gds/ps_core.gds

layout-png: layout
	$(PYTHON) layout/render.py build/gds/ps_core.gds doc/ps_core.png
