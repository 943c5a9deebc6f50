# ----------------------------------------------------------------------------
# model.mk   Verilog-A filter model and its long records
# ----------------------------------------------------------------------------
# The model bench in the sign-off compiles the model itself. These targets
# build it for decks run by hand and run the records too long for CI.

OPENVAF     ?= openvaf
MODEL_BUILD := build/model
MODEL_OSDI  := $(MODEL_BUILD)/demkap.osdi

MODEL_RUN   ?= M2

.PHONY: model model-sweeps

model: $(MODEL_OSDI)

$(MODEL_OSDI): model/demkap.va
	@mkdir -p $(MODEL_BUILD)
	$(OPENVAF) model/demkap.va -o $@

# rows on the model, f_c over codes and temperature, C_eq against drive
model-sweeps: rtl layout
	$(PYTHON) model/sweeps.py --out doc/model_sweeps.md --run $(MODEL_RUN) \
	  --signoff $(SIGNOFF)
