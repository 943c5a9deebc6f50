# ----------------------------------------------------------------------------
# logic.mk   demkap_ctrl reset test, cycle bench and co-simulation
# ----------------------------------------------------------------------------
# The same command as the sign-off's logic bench, with its own run folder.

LOGIC_BUILD := build/logic

.PHONY: logic

logic:
	@mkdir -p $(LOGIC_BUILD)
	$(PYTHON) tb/logic.py --dir $(LOGIC_BUILD)
