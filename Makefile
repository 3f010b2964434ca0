# ==============================================================================
# Makefile    builds and tests of the ALARS macro
# ==============================================================================
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all test signoff sim clean

all: cosim synth

-include Makefile.rtl

# ------------------------------------------------------------------------------
# Tests of the project's own code
# ------------------------------------------------------------------------------
test: all
	$(PYTHON) -m pytest -q tests
	$(MAKE) logic-check

# ------------------------------------------------------------------------------
# Sign-off, every configuration whole
# ------------------------------------------------------------------------------
signoff: all
	@status=0; for config in $(CONFIGS); do \
	  $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

# One bench at one corner while designing: make sim BENCH=ladder_dc CORNER=tt
sim:
	$(SIGNOFF) sim signoff/alars.toml $(BENCH) --corner $(or $(CORNER),tt)

clean:
	rm -rf build
