# ==============================================================================
# Makefile    builds and tests of the ALARS macro
# ==============================================================================
SIGNOFF     ?= signoff
CONFIGS     := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
VENV        := build/venv
VENV_PYTHON := $(VENV)/bin/python

.PHONY: all venv test signoff sim clean

all: cosim synth venv

-include Makefile.rtl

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
# Tests of the project's own code
# ------------------------------------------------------------------------------
test: all
	$(VENV_PYTHON) -m pytest -q tests
	$(MAKE) logic-check

# ------------------------------------------------------------------------------
# Sign-off, every configuration whole
# ------------------------------------------------------------------------------
signoff: all
	@status=0; for config in $(CONFIGS); do \
	  $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

# One bench at one corner while designing: make sim BENCH=ladder_dc CORNER=tt
sim: all
	$(SIGNOFF) sim signoff/alars.toml $(BENCH) --corner $(or $(CORNER),tt)

clean:
	rm -rf build
