# ----------------------------------------------------------------------------
# layout.mk   drawn core, its GDS and its picture
# ----------------------------------------------------------------------------
# Magic draws every block script that layout/core.tcl sources, in one batch
# session under build/layout. Its GDS then gains the resistor layers that
# Magic leaves out. Magic keeps going after a Tcl error, so the target
# checks the log and the GDS as well as the exit status.

MAGIC        ?= magic
MAGICRC      := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_DIR   := build/layout
CORE_GDS     := $(LAYOUT_DIR)/core.gds
LAYOUT_PNG   := doc/core_layout.png

.PHONY: layout layout-png

layout: $(CORE_GDS)

$(CORE_GDS): $(wildcard layout/*.tcl) layout/resistor_layers.py
	@rm -rf $(LAYOUT_DIR)
	@mkdir -p $(LAYOUT_DIR)
	cd $(LAYOUT_DIR) && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) \
	  ../../layout/core.tcl < /dev/null > magic.log 2>&1
	@if grep -n -i "^error\|error while\|invalid command\|can't read" $(LAYOUT_DIR)/magic.log; then \
	  echo "layout: Magic reported an error, see $(LAYOUT_DIR)/magic.log"; exit 1; fi
	@test -s $(LAYOUT_DIR)/core_magic.gds \
	  || { echo "layout: Magic wrote no GDS, see $(LAYOUT_DIR)/magic.log"; exit 1; }
	$(PYTHON) layout/resistor_layers.py $(LAYOUT_DIR)/core_magic.gds $@

# doc/core_layout.png is committed, remade by this target
layout-png: $(CORE_GDS)
	$(PYTHON) layout/render_png.py $(CORE_GDS) $(LAYOUT_PNG)
