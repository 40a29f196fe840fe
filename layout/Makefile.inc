# ============================================================================
# Makefile.inc: core layout and its picture
# ============================================================================

PDK_ROOT     ?= /opt/pdk
KLAYOUT      ?= klayout
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

# IHP's PCells are generated one at a time, so this rule runs one KLayout.
build/gds/core.gds: layout/core.py
	mkdir -p $(@D)
	CORE_GDS=$@ $(KLAYOUT) -zz -r layout/core.py

docs/core_layout.png: build/gds/core.gds layout/plot_core.py
	CORE_GDS=$< CORE_PNG=$@ $(KLAYOUT) -zz -r layout/plot_core.py
