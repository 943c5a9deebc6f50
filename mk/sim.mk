# ----------------------------------------------------------------------------
# sim.mk   the filter's figures at typical, one line each
# ----------------------------------------------------------------------------
# signoff sim prints 'BENCH tt: name=value, ...', and mk/sim_figures.py keeps
# the named figures. --samples 0 leaves out the rows' mismatch seeds, so the
# offset is the nominal one. Exit 1 of signoff sim is a row missed, which
# still leaves figures, so only a missing figure stops the target.

SIM_LOGS    := build/sim
SIM_FIGURES := fc:fc_k20_hz,fc_k50_hz,fc_k100_hz,fc_ratio \
               admittance:ceq_k50_pf,ceq_k100_pf,phase_min_deg \
               offset:offset_mv,offset_k100_mv \
               step:settle_ms,overshoot_pct \
               power:power_uw

.PHONY: sim

sim: layout
	@mkdir -p $(SIM_LOGS)
	@for item in $(SIM_FIGURES); do \
	  bench=$${item%%:*}; \
	  names=$$(echo "$${item#*:}" | tr ',' ' '); \
	  $(SIGNOFF) sim $(MAIN) $$bench --corner tt --samples 0 \
	    > $(SIM_LOGS)/$$bench.log 2>&1; \
	  status=$$?; \
	  case $$status in 0|1) ;; \
	    *) echo "sim: $$bench exited $$status, see $(SIM_LOGS)/$$bench.log"; exit 1 ;; \
	  esac; \
	  $(PYTHON) mk/sim_figures.py $$bench tt $$names < $(SIM_LOGS)/$$bench.log \
	    || { echo "sim: $$bench gave no figure, see $(SIM_LOGS)/$$bench.log"; exit 1; }; \
	done
