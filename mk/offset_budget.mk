# ----------------------------------------------------------------------------
# offset_budget.mk   output offset by block, outside CI
# ----------------------------------------------------------------------------
# One `signoff sim records/views/schematic.toml offset --corner tt` over the
# offset rows' seeds for each netlist file with kit devices, and for all and
# none, one after another in copies under build/offset-budget/, each with
# mismatch switched off outside its file. The record takes signoff's own
# table and values of each entry. About 70 s a run on 8 idle cores, 35 min
# for the whole when the cores are shared.

OFFSET_BUDGET_DIR    := build/offset-budget
OFFSET_BUDGET_DOC    := doc/offset_budget.md
OFFSET_BUDGET_TABLES := doc/offset_budget
OFFSET_BUDGET_RUN    ?= B2
# cores for signoff sim, its own default when empty
OFFSET_BUDGET_JOBS   ?=

.PHONY: offset-budget

offset-budget: check
	$(PYTHON) mk/offset_budget.py --signoff $(SIGNOFF) \
	  --out $(OFFSET_BUDGET_DIR) --doc $(OFFSET_BUDGET_DOC) \
	  --tables $(OFFSET_BUDGET_TABLES) --run-name $(OFFSET_BUDGET_RUN) \
	  $(if $(OFFSET_BUDGET_JOBS),--jobs $(OFFSET_BUDGET_JOBS)) \
	  --command "make offset-budget"
