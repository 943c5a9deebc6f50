# ----------------------------------------------------------------------------
# views.mk   whole run of the schematic view, outside CI
# ----------------------------------------------------------------------------
# `make signoff` gives the extracted view. This target runs every row again
# with the core as schematic, for the per-view tables of the datasheet. Its
# configuration sits in records/, since it does not read signoff/pending and
# gates nothing. signoff's spec/table.md and spec/values.csv are copied to
# doc/views/schematic/, beside run.txt with the command, the commit and the
# verdict line as signoff wrote it. Exit 1 is kept as a record, since this
# configuration reads no pending and fails the pending rows; exit 2 (an
# unreadable configuration) or any other stops.

VIEW_CONFIG := records/views/schematic.toml
VIEW_NAME   := demkap-schematic
VIEW_LOG    := build/signoff-schematic-view.log
VIEW_TABLES := doc/views/schematic

.PHONY: schematic-view

schematic-view: check rtl
	@mkdir -p build
	@echo "schematic-view: signoff run $(VIEW_CONFIG)"
	@$(SIGNOFF) run $(VIEW_CONFIG) > $(VIEW_LOG) 2>&1; \
	  status=$$?; \
	  tail -n 1 $(VIEW_LOG); \
	  case $$status in \
	    0|1) ;; \
	    *) echo "schematic-view: signoff exited $$status, see $(VIEW_LOG)"; exit 1 ;; \
	  esac; \
	  spec=build/signoff/$(VIEW_NAME)/spec; \
	  test "$$(grep -c '^|' $$spec/table.md 2>/dev/null)" -gt 2 \
	    || { echo "schematic-view: no table with rows in $$spec"; exit 1; }; \
	  commit=$$(git rev-parse --short HEAD) || exit 1; \
	  changed=""; git diff --quiet HEAD || changed=", with changes not yet committed"; \
	  rm -rf $(VIEW_TABLES) && mkdir -p $(VIEW_TABLES) \
	    && cp $$spec/table.md $$spec/values.csv $(VIEW_TABLES)/ \
	    && { echo "signoff run $(VIEW_CONFIG), by make schematic-view, on commit $$commit$$changed"; \
	         tail -n 1 $(VIEW_LOG); } > $(VIEW_TABLES)/run.txt \
	    || exit 1; \
	  echo "schematic-view: copied signoff's table and values to $(VIEW_TABLES)/"
