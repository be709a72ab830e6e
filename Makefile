# RUDDER-QUAD builds and runs

.DEFAULT_GOAL := results

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  ?= signoff/rudder_quad.toml
CORNER  ?= tt_027C_1v80
RESULTS ?= build/results

include rtl/Makefile
include layout/Makefile

# Benches of the whole filter, run at one corner for the main job
BENCHES = ac trim tone wake thd iq supply noise stab startup overload

.PHONY: results build pytest signoff-run pending test clean crossings mismatch

# Run every bench at typical and print its figures
results: build $(addprefix $(RESULTS)/,$(addsuffix .txt,$(BENCHES)))
	@echo "RUDDER-QUAD at $(CORNER), schematic, run in $(RESULTS)"
	@for bench in $(BENCHES); do grep "^$$bench $(CORNER): " $(RESULTS)/$$bench.txt || { echo "no figures from $$bench" >&2; exit 1; }; done

$(RESULTS)/%.txt: build
	@mkdir -p $(RESULTS)
	@echo "running $* at $(CORNER)" >&2
	@$(SIGNOFF) sim $(CONFIG) $* --corner $(CORNER) --out $(RESULTS)/$* > $@.log 2>&1 || { tail -n 20 $@.log >&2; exit 1; }
	@mv $@.log $@

# Build the sequencer image, check the logic and draw the FDCCII
build: cosim $(FDCCII_GDS)
	@$(MAKE) -s -f rtl/Makefile rtl-check

# Run the project's own tests
pytest:
	@$(PYTHON) -m pytest -q tests

# Run the sign-off whole on every configuration
signoff-run: build
	@for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    echo "signoff run $$config" >&2; \
	    $(SIGNOFF) run $$config || exit 1; \
	done

# Print the open items
pending:
	@echo "open items in signoff/pending:"
	@test -f signoff/pending || { echo "signoff/pending is missing" >&2; exit 1; }
	@if [ -s signoff/pending ]; then cat signoff/pending; else echo "none: the file is empty"; fi

test: build pytest signoff-run pending

# Run the rows that take the mismatch run past the CI time
mismatch: build
	$(SIGNOFF) run signoff/mismatch/mismatch.toml

# Run the shortest bench of each block at the crossings of the ranges (outside CI)
CROSSINGS = ss_n40C_1v98 ff_085C_1v62 ss_n40C_1v62_rclow ff_085C_1v98_rchigh
CROSSING_BENCHES = ac iq stab startup wake supply
TRIM_CROSSINGS = ff_027C_1v80_rchigh ss_027C_1v80_rclow
crossings: build
	@mkdir -p build/crossings
	@for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
	    echo "running $$bench at $$corner" >&2; \
	    $(SIGNOFF) sim signoff/crossings/crossings.toml $$bench --corner $$corner --samples 0 \
	        --out build/crossings/$$bench-$$corner > build/crossings/$$bench-$$corner.txt 2>&1 \
	        || echo "$$bench at $$corner failed" >&2; \
	done; done
	@for corner in $(TRIM_CROSSINGS); do \
	    echo "running trim at $$corner" >&2; \
	    $(SIGNOFF) sim signoff/crossings/crossings.toml trim --corner $$corner --samples 0 \
	        --out build/crossings/trim-$$corner > build/crossings/trim-$$corner.txt 2>&1 \
	        || echo "trim at $$corner failed" >&2; \
	done
	@grep -h '^row' build/crossings/*.txt

clean:
	rm -rf build
