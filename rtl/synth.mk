# ============================================================================
# synth.mk
# Sequencer cell counts from Yosys
# ============================================================================

PDK_ROOT        ?= /opt/pdk
YOSYS           ?= yosys
LIBERTY_TYPICAL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

# abc writes its scratch files under TMPDIR, which must be writable.
SYNTH_SCRIPT := read_liberty -lib $(LIBERTY_TYPICAL); \
                read_slang rtl/giraz_seq.sv; \
                synth -top giraz_seq; \
                dfflibmap -liberty $(LIBERTY_TYPICAL); \
                abc -liberty $(LIBERTY_TYPICAL); \
                opt_clean; \
                tee -q -o build/rtl/giraz_seq_stat.txt stat

build/rtl/giraz_seq_cells.txt: rtl/giraz_seq.sv $(LIBERTY_TYPICAL)
	mkdir -p $(@D)
	TMPDIR=/tmp $(YOSYS) -q -l build/rtl/giraz_seq_synth.log -p '$(SYNTH_SCRIPT)'

# cell and count
	awk '$$2 ~ /^sg13g2_/ { print $$2, $$1 }' build/rtl/giraz_seq_stat.txt > $@.partial
	test -s $@.partial
	mv $@.partial $@
