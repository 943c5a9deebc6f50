# ----------------------------------------------------------------------------
# sim.mk   the filter's benches at typical, signoff's own table
# ----------------------------------------------------------------------------
# One signoff sim call runs the benches at tt without the rows' mismatch
# samples, so the offset it prints is the nominal one and the rows on
# samples are left out. The target prints what signoff printed, then the
# spec/table.md that it left in the run folder, as they are. Any exit of
# signoff sim but 0, a row missed or not measured among them, fails the
# target after the table, as does a missing or empty table.

SIM_BENCHES := fc admittance offset step power
SIM_OUT     := build/sim
SIM_LOG     := build/sim.log
# cores for signoff sim, its own default when empty
SIM_JOBS    ?=

.PHONY: sim

sim: check layout
	@mkdir -p build
	@$(SIGNOFF) sim $(MAIN) $(SIM_BENCHES) --corner tt --samples 0 \
	  --out $(SIM_OUT) $(if $(SIM_JOBS),-j $(SIM_JOBS)) > $(SIM_LOG) 2>&1; \
	  status=$$?; \
	  cat $(SIM_LOG); \
	  test "$$(grep -c '^|' $(SIM_OUT)/spec/table.md 2>/dev/null)" -gt 2 \
	    || { echo "sim: no table with rows in $(SIM_OUT)/spec/table.md"; exit 1; }; \
	  echo; \
	  echo "== signoff's table, $(SIM_OUT)/spec/table.md"; \
	  cat $(SIM_OUT)/spec/table.md; \
	  test $$status -eq 0 \
	    || { echo "sim: signoff sim exited $$status, see $(SIM_LOG)"; exit 1; }
