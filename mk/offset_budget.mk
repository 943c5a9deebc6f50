# ----------------------------------------------------------------------------
# offset_budget.mk   output offset by block, outside CI
# ----------------------------------------------------------------------------
# One offset run over the row's seeds for each netlist file with kit devices,
# and for all and none, one after another in copies under
# build/offset-budget/. About 70 s a run on 8 idle cores, 35 min when shared.

OFFSET_BUDGET_DIR := build/offset-budget
OFFSET_BUDGET_DOC := doc/offset_budget.md

.PHONY: offset-budget

offset-budget:
	$(PYTHON) mk/offset_budget.py --signoff $(SIGNOFF) \
	  --out $(OFFSET_BUDGET_DIR) --doc $(OFFSET_BUDGET_DOC) \
	  --command "make offset-budget"
