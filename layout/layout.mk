# Drawn blocks: Magic builds each layout from its Tcl script

LAYOUT_DIR := build/layout
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN := comp2 resamp

.PHONY: layout

layout: $(DRAWN:%=$(LAYOUT_DIR)/%.gds)

# Magic writes CELL.mag, its device cells and CELL.gds into the folder that it runs in
$(LAYOUT_DIR)/%.gds: layout/%.tcl layout/draw.tcl layout/layout.mk
	@mkdir -p $(LAYOUT_DIR)
	@rm -f $@
	@cd $(LAYOUT_DIR) && magic -dnull -noconsole -rcfile $(MAGIC_RC) ../../layout/$*.tcl > $*.log 2>&1 \
		|| { cat $*.log; exit 1; }
	@test -f $@ || { cat $(LAYOUT_DIR)/$*.log; exit 1; }
