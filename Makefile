# ----------------------------------------------------------------------------
# Makefile   demkap build, benches and tests
# ----------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
MAIN    := signoff/demkap.toml

.PHONY: all test pytest signoff pending clean

all: rtl layout model

include $(sort $(wildcard mk/*.mk))

# what CI runs
test: rtl pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

# Every configuration runs whole. OPEN passes, FAIL and ERROR stop the build.
signoff: rtl layout
	@mkdir -p build
	@for config in $(CONFIGS); do \
	  $(SIGNOFF) run $$config > build/signoff-$$(basename $$config .toml).log 2>&1; \
	  status=$$?; \
	  cat build/signoff-$$(basename $$config .toml).log; \
	  last=$$(tail -n 1 build/signoff-$$(basename $$config .toml).log); \
	  case "$$last" in \
	    "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; \
	    *) echo "$$config: $$last (exit $$status)"; exit 1 ;; \
	  esac; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
