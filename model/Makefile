# Real-number model checks and records
#
# Run from the project root as `make -f model/Makefile TARGET`. No other
# Makefile includes this one, because the records take too long for CI.

PYTHON    ?= python3
SIGNOFF   ?= signoff
IVERILOG  ?= iverilog
VERILATOR ?= verilator
CONFIG    ?= signoff/rudder_quad.toml
CORNERS   ?= tt_027C_1v80 ss_n40C_1v62 ff_085C_1v98
MODEL_WORK ?= build/model_work/records

MODEL_SOURCES = model/rudder_quad_rnm.sv model/tb_rudder_quad_rnm.sv

.PHONY: model-lint model-test f0-codes

# Compile in Icarus and lint in Verilator
model-lint:
	@mkdir -p $(MODEL_WORK)
	@echo "compiling the model with iverilog"
	@$(IVERILOG) -g2012 -Wall -s tb_rudder_quad_rnm -o $(MODEL_WORK)/lint.vvp $(MODEL_SOURCES)
	@echo "linting the model with verilator"
	@$(VERILATOR) --lint-only --quiet -Wall --timing --top-module rudder_quad_rnm model/rudder_quad_rnm.sv
	@$(VERILATOR) --lint-only --quiet -Wall --timing --top-module tb_rudder_quad_rnm $(MODEL_SOURCES)
	@echo "model lint passed"

# Run the model's own tests
model-test: model-lint
	@$(PYTHON) -m pytest -q tests/test_model.py

# Run the model bench at every corner, then the model at every trim code
# Each corner's parameters come from its own run of the model bench, so the
# ngspice decks run here once per corner, one corner after the other.
f0-codes:
	@mkdir -p $(MODEL_WORK)
	@for corner in $(CORNERS); do \
	    echo "running the model bench at $$corner" >&2; \
	    $(SIGNOFF) sim $(CONFIG) model --corner $$corner --samples 0 --out $(MODEL_WORK)/$$corner \
	        > $(MODEL_WORK)/bench-$$corner.txt 2>&1 || { tail -n 20 $(MODEL_WORK)/bench-$$corner.txt >&2; exit 1; }; \
	    params=$(MODEL_WORK)/$$corner/spec/model/$$corner/rudder_quad_rnm.params; \
	    test -f $$params || { echo "no parameter file at $$corner" >&2; exit 1; }; \
	    echo "running the model at every code at $$corner" >&2; \
	    $(PYTHON) scripts/model.py --codes $$params $(MODEL_WORK)/codes-$$corner \
	        > $(MODEL_WORK)/f0_codes-$$corner.txt || exit 1; \
	done
	@for corner in $(CORNERS); do echo "$$corner"; cat $(MODEL_WORK)/f0_codes-$$corner.txt; done
