# Sequencer builds and tests
#
# Run from the project root, either as `make -f rtl/Makefile TARGET` or
# through `include rtl/Makefile` in a top Makefile. The table counts can be
# set on the command line (SEQ_READY=72), and the cosim image follows them.

RTL_SAVED_GOAL := $(.DEFAULT_GOAL)

RTL_DIR   ?= rtl
RTL_BUILD ?= build/rtl
IVERILOG  ?= iverilog
VVP       ?= vvp
VERILATOR ?= verilator
YOSYS     ?= yosys
PYTHON    ?= python3

FLOW_WORK  ?= build/flow
FLOW_CORES ?= 2

# Find the stock flow and the kit where this machine installs them
FLOW_HOME ?= $(firstword $(wildcard /opt/orfs/flow))
PDK_ROOT  ?= $(firstword $(wildcard /opt/pdk))

SEQ_BOOST_END ?= 18
SEQ_RELEASE   ?= 60
SEQ_READY     ?= 94

# Cycles of the glitch, drop and reset cases, which must fit the table
SEQ_GLITCH_AT ?= 70
SEQ_DROP_AT   ?= 22
SEQ_RESET_AT  ?= 75

SEQ_RTL    = $(RTL_DIR)/rudder_seq.sv
SEQ_COSIM  = $(RTL_BUILD)/rudder_seq_cosim.vvp
SEQ_TABLE  = $(RTL_BUILD)/rudder_seq.table
SEQ_FLAGS  = -g2012 -Wall
SEQ_COUNTS = BOOST_END=$(SEQ_BOOST_END) RELEASE=$(SEQ_RELEASE) READY=$(SEQ_READY)
SEQ_CASES  = GLITCH_AT=$(SEQ_GLITCH_AT) DROP_AT=$(SEQ_DROP_AT) RESET_AT=$(SEQ_RESET_AT)

RESET_VVP     = $(RTL_BUILD)/tb_rudder_seq_reset.vvp
RESET_LOG     = $(RTL_BUILD)/tb_rudder_seq_reset.log
RESET_FIGURES = $(RTL_BUILD)/tb_rudder_seq_reset.figures

.PHONY: cosim reset reset-figures seqbench rtl-lint rtl-check flow-figures

$(RTL_BUILD):
	@mkdir -p $@

# Rewrite the table stamp only when a count changes, so that the image is rebuilt then
$(SEQ_TABLE): FORCE | $(RTL_BUILD)
	@echo '$(SEQ_COUNTS)' | cmp -s - $@ || echo '$(SEQ_COUNTS)' > $@

FORCE:

# Build the Icarus image that d_cosim loads
cosim: $(SEQ_COSIM)

$(SEQ_COSIM): $(SEQ_RTL) $(RTL_DIR)/rudder_seq_cosim.sv $(SEQ_TABLE) | $(RTL_BUILD)
	@echo "building $@"
	@$(IVERILOG) $(SEQ_FLAGS) -s rudder_seq_cosim \
	    $(addprefix -P rudder_seq_cosim.,$(SEQ_COUNTS)) \
	    -o $@ $(SEQ_RTL) $(RTL_DIR)/rudder_seq_cosim.sv

# Run the reset test and count the outputs that it saw unknown
# Progress goes to stderr, so that stdout carries the figure alone.
reset-figures: | $(RTL_BUILD)
	@rm -f $(RESET_VVP) $(RESET_LOG) $(RESET_FIGURES)
	@echo "compiling the reset test" >&2
	@$(IVERILOG) $(SEQ_FLAGS) -s tb_rudder_seq_reset $(addprefix -P tb_rudder_seq_reset.,$(SEQ_COUNTS)) \
	    -o $(RESET_VVP) $(SEQ_RTL) $(RTL_DIR)/tb_rudder_seq_reset.sv >&2
	@$(VVP) -n $(RESET_VVP) > $(RESET_LOG) 2>&1; status=$$?; cat $(RESET_LOG) >&2; exit $$status
	@$(PYTHON) scripts/seq_reset.py $(RESET_LOG) > $(RESET_FIGURES)
	@cat $(RESET_FIGURES)

# Fail the reset test on any unknown output
reset: reset-figures
	@grep -qx 'unknown_outputs = 0' $(RESET_FIGURES) || { echo "FAIL outputs unknown after reset" >&2; exit 1; }
	@echo "reset test passed"

# Run the directed testbench on the table that the image uses
seqbench: | $(RTL_BUILD)
	@echo "compiling the directed testbench"
	@$(IVERILOG) $(SEQ_FLAGS) -s tb_rudder_seq $(addprefix -P tb_rudder_seq.,$(SEQ_COUNTS) $(SEQ_CASES)) \
	    -o $(RTL_BUILD)/tb_rudder_seq.vvp $(SEQ_RTL) $(RTL_DIR)/tb_rudder_seq.sv
	@$(VVP) -n $(RTL_BUILD)/tb_rudder_seq.vvp

SEQ_MODEL_RTL     = model/rudder_quad_rnm.sv
SEQ_MODEL_PARAMS ?= tests/cases/seqbench_tt_027C_1v80.params
SEQ_MODEL_VVP     = $(RTL_BUILD)/tb_rudder_seq_model.vvp
SEQ_MODEL_LOG     = $(RTL_BUILD)/tb_rudder_seq_model.log

.PHONY: seqbench-figures

# Run the sequencer bench around the filter model and print its failure count
# The bench log goes to stderr and the figure alone to stdout. The target
# fails with no figure if the bench stops early or prints no single count.
seqbench-figures: | $(RTL_BUILD)
	@rm -f $(SEQ_MODEL_VVP) $(SEQ_MODEL_LOG)
	@test -f $(SEQ_MODEL_PARAMS) || { echo "no model parameter file $(SEQ_MODEL_PARAMS)" >&2; exit 1; }
	@echo "compiling the sequencer bench around the model" >&2
	@$(IVERILOG) $(SEQ_FLAGS) -s tb_rudder_seq_model $(addprefix -P tb_rudder_seq_model.,$(SEQ_COUNTS) $(SEQ_CASES)) \
	    -o $(SEQ_MODEL_VVP) $(SEQ_RTL) $(SEQ_MODEL_RTL) $(RTL_DIR)/tb_rudder_seq_model.sv >&2
	@echo "running the bench on $(SEQ_MODEL_PARAMS)" >&2
	@$(VVP) -n $(SEQ_MODEL_VVP) +rudder_quad_params=$(SEQ_MODEL_PARAMS) > $(SEQ_MODEL_LOG) 2>&1; status=$$?; \
	    cat $(SEQ_MODEL_LOG) >&2; exit $$status
	@grep -q 'FATAL' $(SEQ_MODEL_LOG) && { echo "the sequencer bench stopped early" >&2; exit 1; } || true
	@test "$$(grep -c '^failures = [0-9][0-9]*$$' $(SEQ_MODEL_LOG))" = 1 || \
	    { echo "the sequencer bench printed no single failure count" >&2; exit 1; }
	@grep '^failures = ' $(SEQ_MODEL_LOG)

# Check that Verilator and Yosys read the same sources
rtl-lint: | $(RTL_BUILD)
	@echo "linting with verilator"
	@$(VERILATOR) --lint-only --quiet -Wall --top-module rudder_seq_cosim $(SEQ_RTL) $(RTL_DIR)/rudder_seq_cosim.sv
	@$(VERILATOR) --lint-only --quiet --timing -Wno-fatal -Wno-lint -Wno-style -Wno-ZERODLY --top-module tb_rudder_seq \
	    $(SEQ_RTL) $(RTL_DIR)/tb_rudder_seq.sv
	@$(VERILATOR) --lint-only --quiet --timing -Wno-fatal -Wno-lint -Wno-style -Wno-ZERODLY --top-module tb_rudder_seq_reset \
	    $(SEQ_RTL) $(RTL_DIR)/tb_rudder_seq_reset.sv
	@echo "synthesising with yosys read_slang"
	@$(YOSYS) -q -l $(RTL_BUILD)/rudder_seq.yosys.log \
	    -p 'read_slang --top rudder_seq_cosim $(SEQ_RTL) $(RTL_DIR)/rudder_seq_cosim.sv; synth -top rudder_seq_cosim'
	@$(YOSYS) -q -p 'read_slang --ast-compilation-only --top tb_rudder_seq $(SEQ_RTL) $(RTL_DIR)/tb_rudder_seq.sv'
	@$(YOSYS) -q -p 'read_slang --ast-compilation-only --top tb_rudder_seq_reset $(SEQ_RTL) $(RTL_DIR)/tb_rudder_seq_reset.sv'
	@echo "lint passed"

rtl-check: rtl-lint seqbench reset

# Place and route the sequencer with the stock flow and print its violations and slack
flow-figures:
	@FLOW_HOME='$(FLOW_HOME)' PDK_ROOT='$(PDK_ROOT)' FLOW_WORK='$(FLOW_WORK)' FLOW_CORES='$(FLOW_CORES)' \
	    PYTHON='$(PYTHON)' bash $(RTL_DIR)/flow/run_flow.sh

.DEFAULT_GOAL := $(RTL_SAVED_GOAL)
