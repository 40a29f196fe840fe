# ============================================================================
# Makefile.inc
# Icarus build of the sequencer for d_cosim
# ============================================================================

PDK_ROOT     ?= /opt/pdk
KIT_VERILOG  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
IVERILOG     ?= iverilog

# Icarus rejects the kit's edge-sensitive ifnone paths, and it ignores path
# delays anyway, so those two-line entries are dropped from a build copy.
build/rtl/sg13g2_stdcell_icarus.v: $(KIT_VERILOG)/sg13g2_stdcell.v
	mkdir -p $(@D)
	sed '/^[[:space:]]*ifnone[[:space:]]*$$/{N;d}' $< > $@

# d_cosim takes the first root module as the model, so the root is named.
build/rtl/giraz_seq.vvp: rtl/giraz_seq.sv build/rtl/sg13g2_stdcell_icarus.v $(KIT_VERILOG)/sg13g2_udp.v
	$(IVERILOG) -g2012 -s giraz_seq -o $@ $^
