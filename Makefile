PYTHON ?= python3
SIGNOFF ?= signoff
CORNERS := tt ss ff sf fs
CONFIGS := $(wildcard signoff/*.toml)
export PYTHONPATH := $(CURDIR)

.PHONY: all deps pattern test unit signoff trim netlists clean

all: pattern

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

netlists: cells/array.spice

cells/array.spice: scripts/array_netlist.py
	$(PYTHON) scripts/array_netlist.py > $@

# MAIN JOB
pattern: deps netlists
	$(SIGNOFF) sim signoff/keirow.toml pattern --corner tt
	$(PYTHON) scripts/plot_pattern.py build/signoff/keirow.sim.pattern/spec/pattern/tt doc/pattern_tt.png

# TESTS
test: deps netlists unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(filter-out %.limits.toml,$(CONFIGS)); do \
		echo "== $(SIGNOFF) run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done
	@echo "== open items in signoff/pending"
	@cat signoff/pending

# TRIM SEARCH
trim: deps netlists
	@for corner in $(CORNERS); do \
		$(SIGNOFF) sim signoff/keirow.toml trim --corner $$corner --samples 0 || exit 1; \
	done

clean:
	rm -rf build
