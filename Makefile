# ============================================================================
# Makefile: build, simulate and sign off giraz
# ============================================================================

PDK_ROOT ?= /opt/pdk
PYTHON   ?= python3
SIGNOFF  ?= signoff
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all rtl sim unit test clean

all: rtl

# ---- sequencer for d_cosim ----------------------------------------------------------
rtl: build/rtl/giraz_seq.vvp build/rtl/giraz_seq_cells.txt

include rtl/Makefile.inc
include rtl/synth.mk

# ---- main job: function bench at tt ----------------------------------------------------
sim: rtl
	$(SIGNOFF) sim signoff/giraz.toml function --corner tt

# ---- what CI runs ----------------------------------------------------------------
unit:
	$(PYTHON) -m pytest -q tests

test: rtl unit
	@status=0; for config in $(CONFIGS); do \
	  $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

clean:
	rm -rf build
