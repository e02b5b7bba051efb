# Drawn blocks: Magic builds each layout from its Tcl script

LAYOUT_DIR := build/layout
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout

layout: $(LAYOUT_DIR)/comp2.gds

# Magic writes comp2.mag, its device cells and comp2.gds into the folder that it runs in
$(LAYOUT_DIR)/comp2.gds: layout/comp2.tcl layout/layout.mk
	@mkdir -p $(LAYOUT_DIR)
	@rm -f $(LAYOUT_DIR)/comp2.gds
	@cd $(LAYOUT_DIR) && magic -dnull -noconsole -rcfile $(MAGIC_RC) ../../layout/comp2.tcl > comp2.log 2>&1 \
		|| { cat comp2.log; exit 1; }
	@test -f $@ || { cat $(LAYOUT_DIR)/comp2.log; exit 1; }
