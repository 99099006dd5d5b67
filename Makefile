# ------------------------------------------------------------------------------
# Makefile : tables, pulses, tests and sign-off of the channel
# ------------------------------------------------------------------------------

PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all tables sizing pulses layout layout-png crossings test signoff check cases results clean

all: check

# sizing
tables:
	$(PYTHON) design/gmid.py --corner tt

sizing: tables
	$(PYTHON) design/size_input.py

# drawn preamplifier: GDS under build/gds, merged netlist under build/extracted
layout:
	$(PYTHON) layout/preamp.py
	$(PYTHON) layout/extract.py

layout-png: layout
	$${PYTHON_EXE:-$(PYTHON)} layout/plot.py

# each block's short bench at the crossed corners, outside CI
crossings: layout
	$(PYTHON) records/run_crossings.py

# main job: 1 MIP in both polarities and both ranges at typical
pulses:
	$(PYTHON) doc/plot_pulses.py

# measurement code
test:
	$(PYTHON) -m pytest -q tests

cases:
	$(PYTHON) tests/cases/make_cases.py

# every configuration, then the open items
signoff: layout
	@status=0; for config in $(CONFIGS); do \
	  start=$$(date +%s); \
	  signoff run $$config || status=1; \
	  echo "wall time of $$config: $$(( $$(date +%s) - start )) s"; \
	done; \
	echo "--- signoff/pending"; cat signoff/pending; exit $$status

check: test signoff

# results table in doc/results.md and the README, from the last sign-off run
results:
	$(PYTHON) doc/results.py

clean:
	rm -rf build
