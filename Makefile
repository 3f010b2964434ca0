# ==============================================================================
# Makefile    builds and tests of the ALARS macro
# ==============================================================================
SIGNOFF     ?= signoff
CONFIGS     := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
VENV        := build/venv
VENV_PYTHON := $(VENV)/bin/python

# KLayout's Python module lives in the EDA image's own interpreter
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
MAGIC_RC       := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_DIR     := build/layout
LAYOUT_GDS     := $(LAYOUT_DIR)/alars_ladder.gds $(LAYOUT_DIR)/alars_comparator.gds

.PHONY: all venv test signoff sim crossings clean layout pictures datasheet-plots sine-amplitudes inl-samples second-seeds studies

all: cosim synth venv layout model-sim

-include Makefile.rtl
-include Makefile.flow

# ------------------------------------------------------------------------------
# Python for the benches and tests
# ------------------------------------------------------------------------------
# The command benches name $(VENV_PYTHON) in the sign-off configuration, so a
# fresh clone needs nothing installed beyond the machine's python3 and a package
# index. System packages stay visible, and pip adds only what is missing.
venv: $(VENV)/.ready

$(VENV)/.ready:
	rm -rf $(VENV)
	python3 -m venv --system-site-packages $(VENV)
	$(VENV_PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check numpy pytest
	touch $@

# ------------------------------------------------------------------------------
# Drawn core
# ------------------------------------------------------------------------------
layout: $(LAYOUT_GDS)

# Magic goes on after a script error, so the GDS is removed first and must reappear
$(LAYOUT_DIR)/devices.gds: layout/devices.tcl
	mkdir -p $(LAYOUT_DIR)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/devices.tcl < /dev/null > $(LAYOUT_DIR)/devices.log 2>&1
	test -s $@ || { tail -n 20 $(LAYOUT_DIR)/devices.log; exit 1; }

$(LAYOUT_GDS) &: layout/alars_layout.py $(LAYOUT_DIR)/devices.gds
	$(KLAYOUT_PYTHON) layout/alars_layout.py $(LAYOUT_DIR)

# Pictures for the documents, committed beside their generator
pictures: $(LAYOUT_GDS)
	$(KLAYOUT_PYTHON) layout/pictures.py $(LAYOUT_DIR) doc

# The datasheet's plots from the folders of a whole sign-off run; matplotlib
# goes into its own environment, since CI draws no plot.
# make datasheet-plots RUN=build/signoff/alars/spec LABEL="run K"
PLOT_VENV        := build/venv-plots
PLOT_VENV_PYTHON := $(PLOT_VENV)/bin/python

$(PLOT_VENV)/.ready:
	rm -rf $(PLOT_VENV)
	python3 -m venv --system-site-packages $(PLOT_VENV)
	$(PLOT_VENV_PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check numpy matplotlib
	touch $@

datasheet-plots: $(PLOT_VENV)/.ready
	$(PLOT_VENV_PYTHON) scripts/datasheet_plots.py $(or $(RUN),build/signoff/alars/spec) "$(or $(LABEL),a sign-off run)" doc

# ------------------------------------------------------------------------------
# Tests of the project's own code
# ------------------------------------------------------------------------------
test: all
	$(VENV_PYTHON) -m pytest -q tests
	$(MAKE) logic-check

# ------------------------------------------------------------------------------
# Sign-off, every configuration whole
# ------------------------------------------------------------------------------
# ALARS_SETTINGS limits the converter to a few settings for the crossings; the
# eight-point rows are judged on all eight, so sign-off never inherits it.
# signoff runs a command bench's three corners together, so each runs a third
# of the cores' simulations at a time (benches/converter/spice_run.py), and
# ALARS_WORKERS from the caller is dropped too.
signoff: all
	@status=0; for config in $(CONFIGS); do \
	  env -u ALARS_SETTINGS -u ALARS_AMPLITUDES -u ALARS_WORKERS $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

# One bench at one corner while designing: make sim BENCH=ladder_dc CORNER=tt
sim: all
	$(SIGNOFF) sim signoff/alars.toml $(BENCH) --corner $(or $(CORNER),tt)

# Long sweeps, not part of CI, whose results the datasheet records:
# the model's SNDR at more sine amplitudes, and more ladder mismatch samples
AMPLITUDES ?= 16 64 128 256 384 448 500
INL_SAMPLES ?= 100
sine-amplitudes: all
	ALARS_AMPLITUDES="$(AMPLITUDES)" $(SIGNOFF) sim signoff/alars.toml model --corner $(or $(CORNER),ff_hot)

inl-samples: all
	$(SIGNOFF) sim signoff/alars.toml model_inl --corner $(or $(CORNER),tt) --samples $(INL_SAMPLES)

# The mismatch rows on a second draw of 20 samples, since the draws of a drawn
# cell change with its drawing
SEED ?= 2
second-seeds: all
	$(SIGNOFF) sim signoff/alars.toml diffamp_offset comparator_offset --corner tt,ss_cold,ff_hot \
	  --samples 20 --seed $(SEED) --out build/signoff/second-seeds

# Design studies behind the datasheet's analog range and vref source impedance
studies: all
	$(SIGNOFF) sim benches/study/alars_study.toml amp_headroom vref_source --corner tt,ss_cold,ff_hot \
	  --out build/signoff/studies

# Block benches at the crossings of the ranges, written to doc/crossings.md
crossings: all
	$(VENV_PYTHON) scripts/crossings.py

clean:
	rm -rf build
