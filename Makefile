# ===========================================================================
# Makefile    Dalquad: generated views, tests and sign-off
# ===========================================================================

PYTHON     ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
KLAYOUT    ?= klayout
SIGNOFF    ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all views test pytest signoff typical plots layout-plot clean

all: views

# ---------------------------------------------------------------------------
# Generated views
# ---------------------------------------------------------------------------

views: build/sequencer/sequencer.sp build/layout/main_ota.gds

build/sequencer/sequencer.sp: rtl/sequencer.sv scripts/sequencer_netlist.py
	$(PYTHON) scripts/sequencer_netlist.py --source $< --out $@

build/layout/main_ota.gds: layout/main_ota.py
	$(PYTHON_EXE) layout/main_ota.py --out $@

# ---------------------------------------------------------------------------
# Tests and sign-off
# ---------------------------------------------------------------------------

test: views pytest signoff

pytest:
	$(PYTHON) -m pytest -q measure

signoff: views
	@echo "== open items (signoff/pending)"; cat signoff/pending
	@set -e; for config in $(CONFIGS); do \
	    echo "== $(SIGNOFF) run $$config"; \
	    $(SIGNOFF) run $$config; \
	done

# whole circuit at the typical corner
typical: views
	$(SIGNOFF) sim signoff/dalquad.toml step function --corner tt --samples 0

# datasheet plots and tables from the last sign-off run (needs matplotlib)
plots:
	$(PYTHON) -m scripts.plots build/signoff/dalquad/spec --out doc/plots
	$(PYTHON) scripts/results_table.py build/signoff/dalquad/spec/values.csv
	$(PYTHON) scripts/run_times.py build/signoff/dalquad/spec

# picture of the drawn OTA core for the datasheet
layout-plot: build/layout/main_ota.gds
	$(KLAYOUT) -zz -r scripts/render_layout.py -rd gds=$< -rd png=doc/plots/main_ota_layout.png

clean:
	rm -rf build
