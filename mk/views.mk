# ----------------------------------------------------------------------------
# views.mk   whole run of the schematic view
# ----------------------------------------------------------------------------
# `make signoff` gives the extracted view. This target runs every row again
# with the core as schematic, for the per-view tables of the datasheet. Its
# verdict gates nothing, and its table is left under build/signoff.

VIEW_CONFIG := signoff/views/schematic.toml

.PHONY: schematic-view

schematic-view: rtl
	@mkdir -p build
	$(SIGNOFF) run $(VIEW_CONFIG) > build/signoff-schematic-view.log 2>&1; \
	  status=$$?; tail -n 1 build/signoff-schematic-view.log; \
	  case "$$(tail -n 1 build/signoff-schematic-view.log)" in \
	    "SIGNOFF "*) ;; \
	    *) echo "schematic-view: no verdict (exit $$status)"; exit 1 ;; \
	  esac
