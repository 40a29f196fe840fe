# ============================================================================
# Makefile: build, simulate and sign off giraz
# ============================================================================

PDK_ROOT   ?= /opt/pdk
FLOW_HOME  ?= /opt/orfs/flow
PYTHON_EXE ?= /opt/eda/bin/python3
SIGNOFF    ?= signoff
CONFIGS    := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
export PDK_ROOT FLOW_HOME PYTHON_EXE

# ---- python environment -----------------------------------------------------------
# The benches' post scripts and the model need numpy and scipy, so every target
# that simulates runs with build/venv first on PATH. It is made on first use.
VENV     := build/venv
PYTHON   ?= python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all rtl gds venv sim unit test sweeps sweep-transfer sweep-offset plots clean

all: rtl gds

venv: $(VENV)/ready

$(VENV)/ready:
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q --disable-pip-version-check --no-cache-dir \
	  numpy scipy matplotlib pytest
	touch $@

# ---- sequencer for d_cosim ----------------------------------------------------------
rtl: build/rtl/giraz_seq.vvp build/rtl/giraz_seq_cells.txt build/rtl/giraz_seq_gates.spice

include rtl/Makefile.inc
include rtl/synth.mk
include rtl/gates.mk

# ---- core layout ----------------------------------------------------------------
gds: build/gds/core.gds

include layout/Makefile.inc

# ---- main job: function bench at tt ----------------------------------------------------
sim: rtl gds venv
	$(SIGNOFF) sim signoff/giraz.toml function --corner tt

# ---- what CI runs ----------------------------------------------------------------
unit: venv
	$(PYTHON) -m pytest -q tests

test: rtl gds venv unit
	@status=0; for config in $(CONFIGS); do \
	  $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

# ---- sweeps outside CI, recorded in docs/sweeps.md ----------------------------------------
# Transfer over temperature and supply at each process, and the offset bench at
# 100 samples at both temperature ends.
sweeps: sweep-transfer sweep-offset

sweep-transfer: rtl gds venv
	$(SIGNOFF) sim signoff/giraz.toml transfer --corner tt,slow_cold,fast_cold --samples 0 \
	  --at temp=-40,25,105 --at vdd=1.08,1.32 --out build/sweeps/transfer

sweep-offset: rtl gds venv
	$(SIGNOFF) sim signoff/giraz.toml offset --corner tt --samples 100 \
	  --out build/sweeps/offset

# ---- datasheet plots, from the last make test and sweeps ----------------------------------
ROUTED_GDS  := build/flow/results/ihp-sg13g2/giraz_seq/base/6_final.gds

plots: venv docs/core_layout.png
	$(PYTHON) docs/plot_transfer.py
	$(PYTHON) docs/plot_datasheet.py gain offset wakeup
	$(PYTHON) docs/plot_model.py build/signoff/giraz/spec/model/tt/model.json
	$(PYTHON_EXE) flow/plot_routed.py $(ROUTED_GDS) docs/seq_routed.png

clean:
	rm -rf build
