# ============================================================================
# Makefile: build, simulate and sign off giraz
# ============================================================================

PDK_ROOT ?= /opt/pdk
PYTHON   ?= python3
SIGNOFF  ?= signoff
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all rtl gds sim unit test sweeps sweep-transfer sweep-offset clean

all: rtl gds

# ---- sequencer for d_cosim ----------------------------------------------------------
rtl: build/rtl/giraz_seq.vvp build/rtl/giraz_seq_cells.txt build/rtl/giraz_seq_gates.spice

include rtl/Makefile.inc
include rtl/synth.mk
include rtl/gates.mk

# ---- core layout ----------------------------------------------------------------
gds: build/gds/core.gds

include layout/Makefile.inc

# ---- main job: function bench at tt ----------------------------------------------------
sim: rtl
	$(SIGNOFF) sim signoff/giraz.toml function --corner tt

# ---- what CI runs ----------------------------------------------------------------
unit:
	$(PYTHON) -m pytest -q tests

test: rtl gds unit
	@status=0; for config in $(CONFIGS); do \
	  $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

# ---- sweeps outside CI, recorded in docs/sweeps.md ----------------------------------------
# Transfer over temperature and supply at each process, and the offset bench at
# 100 samples at both temperature ends.
sweeps: sweep-transfer sweep-offset

sweep-transfer: rtl
	$(SIGNOFF) sim signoff/giraz.toml transfer --corner tt,slow_cold,fast_cold \
	  --at temp=-40,25,105 --at vdd=1.08,1.32 --out build/sweeps/transfer

sweep-offset: rtl
	$(SIGNOFF) sim signoff/giraz.toml offset --corner tt --samples 100 \
	  --out build/sweeps/offset

clean:
	rm -rf build
