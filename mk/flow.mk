# ----------------------------------------------------------------------------
# flow.mk   OpenROAD flow of demkap_ctrl at two Liberty corners
# ----------------------------------------------------------------------------
# flow/run_flow.py runs the stock ORFS flow at $(FLOW_HOME) in build/flow/
# and prints the worst setup and hold slack and the route violations.

FLOW_SCRIPT := flow/run_flow.py

.PHONY: flow

flow:
	$(PYTHON) $(FLOW_SCRIPT)
