# ==============================================================================
# Makefile    builds and tests of the ALARS macro
# ==============================================================================
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# KLayout's Python module lives in the EDA image's own interpreter
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
MAGIC_RC       := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_DIR     := build/layout
LAYOUT_GDS     := $(LAYOUT_DIR)/alars_ladder.gds $(LAYOUT_DIR)/alars_comparator.gds

.PHONY: all test signoff sim clean layout pictures

all: cosim synth layout

-include Makefile.rtl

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
