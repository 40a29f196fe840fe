# ============================================================================
# gates.mk
# Sequencer gate netlist in SPICE for transistor-level benches
# ============================================================================

PDK_ROOT      ?= /opt/pdk
YOSYS         ?= yosys
PYTHON        ?= python3
GATES_LIBERTY := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
GATES_SPICE   := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
GATES_PORTS   := CLK RST_N START KEEP PD AZ1 AZC ZERO SIG TRK VALID SLEEP

# Every net between cells gets 1 fF for each pin on it, an estimate of local
# routing in a block of this size until the flow's extraction replaces it.
GATES_WIRE_FF := 1

# Constants become tie cells, and buffers replace any port-to-port assign, so
# the netlist needs no jumper source. abc writes its scratch files under
# TMPDIR, which must be writable.
GATES_SCRIPT := read_liberty -lib $(GATES_LIBERTY); \
                read_slang rtl/giraz_seq.sv; \
                synth -top giraz_seq; \
                dfflibmap -liberty $(GATES_LIBERTY); \
                abc -liberty $(GATES_LIBERTY); \
                opt_clean; \
                hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; \
                insbuf -buf sg13g2_buf_1 A X; \
                opt_clean -purge; \
                write_json build/rtl/giraz_seq_gates.json; \
                write_verilog -noattr -noexpr build/rtl/giraz_seq_gates.v

# The Verilog copy is the netlist that the sequencer benches run in Icarus, so
# they check exactly the cells that the sleep bench simulates.
build/rtl/giraz_seq_gates.json build/rtl/giraz_seq_gates.v &: rtl/giraz_seq.sv $(GATES_LIBERTY)
	mkdir -p $(@D)
	TMPDIR=/tmp $(YOSYS) -q -l build/rtl/giraz_seq_gates.log -p '$(GATES_SCRIPT)'

build/rtl/giraz_seq_gates.spice: build/rtl/giraz_seq_gates.json rtl/gates_spice.py rtl/gates.mk $(GATES_SPICE)
	$(PYTHON) rtl/gates_spice.py --json $< --library $(GATES_SPICE) --top giraz_seq \
	  --ports '$(GATES_PORTS)' --wire-load-ff $(GATES_WIRE_FF) --output $@.partial
	mv $@.partial $@
