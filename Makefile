# ===========================================================================
# Makefile    Dalquad: generated views, tests and sign-off
# ===========================================================================

PYTHON     ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
KLAYOUT    ?= klayout
SIGNOFF    ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all views test pytest signoff typical plots sweep-plots layout-plot flow crossings assist-off powerdown hd3-amplitude clean

all: views

# ---------------------------------------------------------------------------
# Generated views
# ---------------------------------------------------------------------------

views: build/sequencer/sequencer.sp build/layout/main_ota.gds build/extracted/main_ota_merged.spice

build/sequencer/sequencer.sp: rtl/sequencer.sv scripts/sequencer_netlist.py
	$(PYTHON) scripts/sequencer_netlist.py --source $< --out $@

build/layout/main_ota.gds: layout/main_ota.py
	$(PYTHON_EXE) layout/main_ota.py --out $@

# the drawn core extracted by Magic, each multi-finger device merged back
build/extracted/main_ota_merged.spice: build/layout/main_ota.gds circuits/main_ota.sp scripts/merge_fingers.py
	$(SIGNOFF) extract signoff/main_ota.toml main_ota -D core_netlist=
	$(PYTHON) scripts/merge_fingers.py build/extracted/main_ota.spice --out $@

# ---------------------------------------------------------------------------
# Tests and sign-off
# ---------------------------------------------------------------------------

test: views pytest signoff

pytest:
	$(PYTHON) -m pytest -q measure sweeps scripts flow tb model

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
	$(PYTHON) -m scripts.plots --out doc/plots signoff build/signoff/dalquad/spec
	$(PYTHON) -m scripts.plots --out doc/plots model build/signoff/dalquad/spec/model/tt
	$(PYTHON) scripts/results_table.py build/signoff/dalquad/spec/values.csv
	$(PYTHON) scripts/run_times.py build/signoff/dalquad/spec

# datasheet plots from the sweeps below
sweep-plots:
	$(PYTHON) -m scripts.plots --out doc/plots assist \
	    $(ASSIST_RUNS)/assisted/spec/integrator/$(ASSIST_CORNER) $(ASSIST_RUNS)/assist_off/spec/integrator/$(ASSIST_CORNER)
	$(PYTHON) -m scripts.plots --out doc/plots hd3 build/sweeps/hd3/spec/distortion

# picture of the drawn OTA core for the datasheet
layout-plot: build/layout/main_ota.gds
	$(KLAYOUT) -zz -r scripts/render_layout.py -rd gds=$< -rd png=doc/plots/main_ota_layout.png

# sequencer through the stock OpenROAD flow: netlist, routed DEF and GDS
flow:
	$(PYTHON) flow/sequencer_flow.py --out build/flow

# ---------------------------------------------------------------------------
# Sweeps outside CI, results in build/sweeps/
# ---------------------------------------------------------------------------

SWEEP_JOBS       ?= 4
CROSSING_BENCHES ?= tgate clock_gen main_ota aux_ota aux_ota_step startup integrator step distortion
ASSIST_BENCHES   ?= integrator distortion
ASSIST_CORNER    ?= ss_cold
ASSIST_COPY      := build/sweeps/assist_off/project
ASSIST_RUNS      := build/sweeps/assist_off
HD3_AMPLITUDES   ?= 0.025,0.0375,0.05,0.0625
POWERDOWN_CORNER ?= ff_hot

# every bench named at the crossings that sweeps/crossings.toml adds
crossings: views
	$(PYTHON) sweeps/crossings.py --jobs $(SWEEP_JOBS) $(CROSSING_BENCHES)

# the same benches on a copy whose assisting capacitors are disconnected
assist-off: views
	rm -rf $(ASSIST_COPY)
	mkdir -p $(ASSIST_COPY)
	tar --exclude=./build --exclude=./.git -cf - . | tar -xf - -C $(ASSIST_COPY)
	patch -d $(ASSIST_COPY) -p1 --quiet < sweeps/assist_off.patch
	$(MAKE) -C $(ASSIST_COPY) views
	$(PYTHON) sweeps/assist_off.py --copy $(ASSIST_COPY) --corner $(ASSIST_CORNER) --jobs $(SWEEP_JOBS) $(ASSIST_BENCHES)

# supply current of each block in power-down, clock running
powerdown: views
	$(PYTHON) sweeps/powerdown.py
	$(SIGNOFF) sim sweeps/powerdown.toml powerdown --corner $(POWERDOWN_CORNER) --samples 0 -j 1 \
	    --out build/sweeps/powerdown/run | tee build/sweeps/powerdown.log
	$(PYTHON) sweeps/powerdown.py --corner $(POWERDOWN_CORNER) \
	    --table build/sweeps/powerdown/run/spec/powerdown/$(POWERDOWN_CORNER)/run.log

# HD3 of the distortion bench at tt against the input amplitude (0.05 V makes 800 mVppd out)
hd3-amplitude: views
	mkdir -p build/sweeps
	$(SIGNOFF) sim signoff/dalquad.toml distortion --corner tt --samples 0 -j $(SWEEP_JOBS) \
	    --at amplitude=$(HD3_AMPLITUDES) --out build/sweeps/hd3 > build/sweeps/hd3.log; \
	    status=$$?; cat build/sweeps/hd3.log; exit $$status

clean:
	rm -rf build
