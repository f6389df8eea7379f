# kadrix_core and kadrix_ls layouts, LVS schematics and picture

MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3
LAYOUT_BUILD := build/layout

.PHONY: layout layout-schematic layout-picture

layout: $(LAYOUT_BUILD)/kadrix_core.gds $(LAYOUT_BUILD)/kadrix_ls.gds layout-schematic

# Draw the core in Magic, then add the rhigh layers that Magic leaves out
# Magic reports script errors but still exits 0, so the log is checked.
$(LAYOUT_BUILD)/kadrix_core.gds: layout/kadrix_core.tcl layout/paint.tcl layout/rhigh_layers.py
	@mkdir -p $(LAYOUT_BUILD)
	rm -f $(LAYOUT_BUILD)/*.mag $(LAYOUT_BUILD)/kadrix_core_magic.gds $@
	@echo "drawing kadrix_core in Magic, log in $(LAYOUT_BUILD)/magic.log"
	cd $(LAYOUT_BUILD) && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/kadrix_core.tcl > magic.log 2>&1
	@! grep -E "^Error|error while" $(LAYOUT_BUILD)/magic.log
	@grep "^kadrix_core:" $(LAYOUT_BUILD)/magic.log
	@test -s $(LAYOUT_BUILD)/kadrix_core_magic.gds
	$(PYTHON_EXE) layout/rhigh_layers.py $(LAYOUT_BUILD)/kadrix_core_magic.gds $@

# Draw the level shifter in Magic, in a folder of its own, so that its device
# cells never meet the core's .mag files when both are drawn at once
$(LAYOUT_BUILD)/kadrix_ls.gds: layout/kadrix_ls.tcl layout/paint.tcl
	@mkdir -p $(LAYOUT_BUILD)/kadrix_ls
	rm -f $(LAYOUT_BUILD)/kadrix_ls/*.mag $@
	@echo "drawing kadrix_ls in Magic, log in $(LAYOUT_BUILD)/kadrix_ls/magic.log"
	cd $(LAYOUT_BUILD)/kadrix_ls && magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/kadrix_ls.tcl > magic.log 2>&1
	@! grep -E "^Error|error while" $(LAYOUT_BUILD)/kadrix_ls/magic.log
	@grep "^kadrix_ls:" $(LAYOUT_BUILD)/kadrix_ls/magic.log
	@test -s $@

# Write one LVS schematic with every subcircuit and the block lines inlined
# The schematics' estimated wire loads (cparasitic) are left out, because the
# layout draws wires, not capacitors, and extraction supplies their load.
layout-schematic: $(LAYOUT_BUILD)/kadrix_core.spice $(LAYOUT_BUILD)/kadrix_ls.spice

# The shifter's LVS schematic is its netlist without the estimated wire loads
$(LAYOUT_BUILD)/kadrix_ls.spice: build/xschem/kadrix_ls.spice
	@mkdir -p $(LAYOUT_BUILD)
	grep -v ' cparasitic ' $< > $@.tmp
	mv $@.tmp $@

$(LAYOUT_BUILD)/kadrix_core.spice: spice/kadrix_core.spice spice/kadrix_core_blocks.inc build/xschem/kadrix_bias.spice build/xschem/kadrix_reg.spice build/xschem/kadrix_ring.spice
	@mkdir -p $(LAYOUT_BUILD)
	cat build/xschem/kadrix_bias.spice build/xschem/kadrix_reg.spice build/xschem/kadrix_ring.spice | grep -v ' cparasitic ' > $@.tmp
	awk '/^\.include kadrix_core_blocks\.inc/ { while ((getline line < "spice/kadrix_core_blocks.inc") > 0) print line; next } { print }' spice/kadrix_core.spice | grep -v ' cparasitic ' >> $@.tmp
	mv $@.tmp $@

# Picture of the layout for the documents
# It is drawn by KLayout's Python module with the kit's layer colours:
#   $(PYTHON_EXE) layout/picture.py build/layout/kadrix_core.gds $(KLAYOUT_LAYERS) doc/kadrix_core_layout.png
KLAYOUT_LAYERS := $(PDK_ROOT)/$(PDK)/libs.tech/klayout/tech/sg13g2.lyp

layout-picture: $(LAYOUT_BUILD)/kadrix_core.gds
	$(PYTHON_EXE) layout/picture.py $< $(KLAYOUT_LAYERS) doc/kadrix_core_layout.png

# Build the layout with everything else
all: layout
