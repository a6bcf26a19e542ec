# Drawn core

MAGIC ?= magic
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_BUILD := build/layout
CORE_LEAVES := cp_core trim_dac comp_charge comp_discharge offset_dac

.PHONY: layout

layout: $(LAYOUT_BUILD)/ledtrim_core.gds build/xschem/ledtrim_core.spice build/extracted/ledtrim_core_merged.spice

# Run the drawing script in its own folder, where Magic also leaves its scratch views
$(LAYOUT_BUILD)/ledtrim_core.gds: layout/ledtrim_core.tcl
	@mkdir -p $(LAYOUT_BUILD)
	cd $(LAYOUT_BUILD) && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/ledtrim_core.tcl > ledtrim_core.log 2>&1 \
	  || { tail -20 ledtrim_core.log; exit 1; }
	@grep '^ledtrim_core:' $(LAYOUT_BUILD)/ledtrim_core.log
	@test -s $@ || { echo "no GDS in $@"; exit 1; }

# Schematic for LVS: the core and its leaves in one file, without the ideal wire loads
# (cw_ lines of the core, CW capacitors of the leaves), because the extracted wiring replaces them
build/xschem/ledtrim_core.spice: spice/ledtrim_core.spice $(CORE_LEAVES:%=build/xschem/%.spice)
	@mkdir -p build/xschem
	grep -v -i '^cw' spice/ledtrim_core.spice > $@.tmp
	for leaf in $(CORE_LEAVES); do echo; grep -v -i '^cw' build/xschem/$$leaf.spice; done >> $@.tmp
	mv $@.tmp $@

# Extract with Magic through signoff, then merge parallel fingers so that transient benches run
# at schematic speed; summed width keeps the kit's area-scaled mismatch of each device
build/extracted/ledtrim_core_merged.spice: $(LAYOUT_BUILD)/ledtrim_core.gds build/xschem/ledtrim_core.spice ledtrim/merge.py
	signoff extract layout/extract.toml ledtrim_core
	$(PYTHON) -m ledtrim.merge build/extracted/ledtrim_core.spice $@

# Picture of the drawn core for the documents, made from the GDS of make layout
.PHONY: layout-picture
layout-picture: $(LAYOUT_BUILD)/ledtrim_core.gds
	$(PYTHON_EXE) layout/render.py $< doc/img/ledtrim_core_layout.png
