# ----------------------------------------------------------------------------
# crossings.mk   corner crossings, run outside CI
# ----------------------------------------------------------------------------

CROSSINGS_CONFIG := signoff/crossings/crossings.toml
CROSSINGS_DOC    := doc/crossings.md
CROSSINGS_RUN    ?= C1

.PHONY: crossings

# Each block's shortest bench runs once at every corner of the crossings
# file, one bench at a time. The file sits below signoff/, so the whole
# runs of signoff/*.toml that CI makes leave it out.
crossings: rtl layout
	$(PYTHON) signoff/crossings/run_crossings.py --config $(CROSSINGS_CONFIG) \
	  --doc $(CROSSINGS_DOC) --run $(CROSSINGS_RUN) --signoff $(SIGNOFF)
