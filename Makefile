# ----------------------------------------------------------------------------
# Makefile   demkap build, benches and tests
# ----------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
MAIN    := signoff/demkap.toml

# kit and flow, the same defaults as .ci/run
export PDK_ROOT  ?= /opt/pdk
export FLOW_HOME ?= /opt/orfs/flow

# machine tools that the build and signoff call, no registry gives them
TOOLS           := signoff ngspice iverilog vvp yosys magic netgen klayout \
                   openvaf openroad
PYTHON_PACKAGES := pytest numpy klayout matplotlib
PYTHON_MODULES  := pytest,numpy,klayout.db,matplotlib

.PHONY: all check test pytest signoff pending clean

all: rtl layout model

include $(sort $(wildcard mk/*.mk))

# Tools, kit and flow present, Python packages installed when missing
check:
	@for tool in $(TOOLS); do \
	  command -v $$tool >/dev/null 2>&1 || { echo "check: $$tool not found"; exit 1; }; \
	done
	@test -d "$(PDK_ROOT)/ihp-sg13g2" || { echo "check: ihp-sg13g2 not found under $(PDK_ROOT)"; exit 1; }
	@test -f "$(FLOW_HOME)/Makefile" || { echo "check: $(FLOW_HOME) holds no OpenROAD flow"; exit 1; }
	@$(PYTHON) -c "import $(PYTHON_MODULES)" 2>/dev/null \
	  || PIP_ROOT_USER_ACTION=ignore PIP_DISABLE_PIP_VERSION_CHECK=1 \
	     $(PYTHON) -m pip install -q $(PYTHON_PACKAGES)
	@$(PYTHON) -c "import $(PYTHON_MODULES)" \
	  || { echo "check: Python packages $(PYTHON_PACKAGES) not importable"; exit 1; }
	@echo "check: $(TOOLS), the kit, the flow and $(PYTHON_PACKAGES) found"

# what CI runs
test: check rtl pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

# Every configuration runs whole, never with --only or --early, so signoff
# exits 0 on PASS and OPEN alone. It exits 1 on
# FAIL and 2 on ERROR, and any exit but 0 stops the build.
signoff: rtl layout
	@mkdir -p build
	@for config in $(CONFIGS); do \
	  log=build/signoff-$$(basename $$config .toml).log; \
	  $(SIGNOFF) run $$config > $$log 2>&1; \
	  status=$$?; \
	  cat $$log; \
	  test $$status -eq 0 || { echo "$$config: signoff exited $$status"; exit 1; }; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
