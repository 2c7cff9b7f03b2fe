PYTHON ?= python3
SIGNOFF ?= signoff
CORNERS := tt ss ff sf fs

# Half again as many runs as cores. Every ngspice run reserves its share of the machine's memory
# before it starts (keirow/memory.py), and memory holds only four whole-macro runs, so a run that
# waits for memory holds a slot without a core while the small runs take the idle cores.
JOBS ?= $(shell echo $$(( $$(nproc) * 3 / 2 )))
CONFIGS := $(wildcard signoff/*.toml)
comma := ,
space := $(subst ,, )
export PYTHONPATH := $(CURDIR)

.PHONY: all deps pattern test unit signoff flow trim trim-saec trim-wwc saec-sweep weakwrite-sweep wwc-range weakwrite-crossings crossings step-convergence readwrite-sweep timing timing-low-phase weak-then-read clock-stop model-codes weakwrite-marginal energy netlists layout pictures clean

all: pattern

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

netlists: cells/array.spice

cells/array.spice: scripts/array_netlist.py cells/bitcell.spice
	$(PYTHON) scripts/array_netlist.py > $@

# LAYOUT
# The design tools' Python has klayout.db, and requirements.txt brings it to python3 where that is unset
PYTHON_EXE ?= python3

layout: build/layout/array.gds

build/layout/array.gds: layout/array.py scripts/array_netlist.py cells/bitcell.spice
	$(PYTHON_EXE) layout/array.py $@

# CONTROLLER FLOW
flow:
	flow/run.sh

# Outside CI; redraws the two layout pictures in doc/ from the built array, the weak-write
# curves from the trim table and the model's record, access against SAEC from the records, and
# the read path at tt from an access run
pictures: layout
	$(PYTHON_EXE) scripts/plot_layout.py build/layout/array.gds
	$(PYTHON) scripts/plot_trim.py doc/weakwrite_code.png
	$(PYTHON) scripts/plot_access.py doc/access_saec.png
	$(SIGNOFF) sim signoff/keirow.toml access --corner tt --out build/read_path
	$(PYTHON) scripts/plot_read_path.py build/read_path/spec/access/tt_temp_-20 doc/read_path_tt.png

# MAIN JOB
pattern: deps netlists layout
	$(SIGNOFF) sim signoff/keirow.toml pattern --corner tt
	$(PYTHON) scripts/plot_pattern.py build/signoff/keirow.sim.pattern/spec/pattern/tt doc/pattern_tt.png

# TESTS
test: deps netlists layout unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@echo "== $(JOBS) parallel runs"
	@for config in $(filter-out %.limits.toml,$(CONFIGS)); do \
		echo "== $(SIGNOFF) run $$config"; \
		$(SIGNOFF) run -j $(JOBS) $$config || exit 1; \
	done
	@echo "== open items in signoff/pending"
	@cat signoff/pending

# TRIM SEARCH
# Outside CI; the benches read the table that it writes
trim: trim-saec trim-wwc

# The weak-write columns alone, leaving SAEC as it stands. Each corner's code then follows from
# 30 staircase samples at the corner and at every crossing of its range in WEAK_CROSSINGS.
trim-wwc: deps netlists wwc-range
	$(SIGNOFF) sim signoff/keirow.toml trim_wwc --corner $(subst $(space),$(comma),$(CORNERS)) --samples 0 -j 2 --out build/trim_wwc
	@for corner in $(CORNERS); do \
		$(PYTHON) scripts/hold_codes.py --store --corner $$corner \
			$$(printf -- '--corner %s\n' $$(printf '%s\n' $(WEAK_CROSSINGS) | grep "^$${corner}_")) \
			build/wwc_hold/spec/wwc_hold || exit 1; \
	done

# The SAEC columns alone, when only the read path has changed
trim-saec: deps netlists
	$(SIGNOFF) sim signoff/keirow.toml trim_saec --corner $(subst $(space),$(comma),$(CORNERS)) --samples 0 --out build/trim_saec

# RECORDED SWEEPS
saec-sweep: deps netlists layout
	@mkdir -p doc/records
	@{ echo "# Recorded by make saec-sweep: access time with the extracted array at every SAEC code"; \
	  $(SIGNOFF) sim signoff/keirow.toml saec_sweep --corner ss,ff --samples 0 -j 2 --out build/saec_sweep 2>&1; \
	} | tee doc/records/saec_sweep.txt

# Every code at fs and at the ff, 1.5 V, 85 C crossing, 30 samples each
weakwrite-sweep: deps netlists
	@mkdir -p doc/records
	@{ echo "# Recorded by make weakwrite-sweep: weak writes at all eight codes in rising order, 30 samples, schematic"; \
	  $(SIGNOFF) sim signoff/keirow.toml wwc_hold --corner fs --samples 30 -j 2 --out build/weakwrite_sweep/fs 2>&1; \
	  $(PYTHON) scripts/hold_codes.py build/weakwrite_sweep/fs/spec/wwc_hold 2>&1; \
	  $(SIGNOFF) sim signoff/keirow.toml wwc_hold --corner ff --at vdd=1.5 --samples 30 -j 2 \
	    --out build/weakwrite_sweep/ff_1v5 2>&1; \
	  $(PYTHON) scripts/hold_codes.py build/weakwrite_sweep/ff_1v5/spec/wwc_hold 2>&1; \
	} | tee doc/records/weakwrite_sweep.txt

# Every process at the other temperature end and at the other supply, the range over which one code serves
WEAK_CROSSINGS := tt_cold_1v5 tt_cold_1v95 tt_hot_1v5 tt_hot_1v95 ss_1v95 ss_hot ss_hot_1v95 \
	ff_1v5 ff_cold ff_cold_1v5 sf_cold sf_1v95 sf_cold_1v95 fs_hot fs_1v5 fs_hot_1v5

# The staircase at every corner and crossing of the range, 30 samples each, run once for trim-wwc
# and weakwrite-crossings
wwc-range: deps netlists
	$(SIGNOFF) sim crossings/keirow_crossings.toml wwc_hold \
		--corner $(subst $(space),$(comma),$(CORNERS) $(WEAK_CROSSINGS)) --samples 30 -j $(JOBS) --out build/wwc_hold

weakwrite-crossings: wwc-range
	@mkdir -p doc/records
	@{ echo "# Recorded by make weakwrite-crossings: weak writes at all eight codes in rising order, 30 samples, schematic"; \
	  for corner in $(CORNERS) $(WEAK_CROSSINGS); do \
		$(PYTHON) scripts/hold_codes.py --corner $$corner build/wwc_hold/spec/wwc_hold 2>&1; \
	  done; \
	} | tee doc/records/weakwrite_crossings.txt

# Access and supply current at tt against the maximum time step
step-convergence: deps netlists layout
	@mkdir -p doc/records
	@{ echo "# Recorded by make step-convergence: access and pattern at tt at three maximum steps"; \
	  $(SIGNOFF) sim signoff/keirow.toml step_convergence --corner tt --samples 0 --out build/step_convergence 2>&1; \
	} | tee doc/records/step_convergence.txt

# The read differential at SE while the write port swings its bitlines, at every corner's SAEC code
readwrite-sweep: deps netlists layout
	@mkdir -p doc/records
	@{ echo "# Recorded by make readwrite-sweep: reads with written data equal and opposite, extracted array, 50 ps step"; \
	  $(SIGNOFF) sim signoff/keirow.toml readwrite --corner $(subst $(space),$(comma),$(CORNERS)) --samples 0 -j 2 \
		--out build/readwrite_sweep 2>&1; \
	  for corner in $(CORNERS); do \
		echo "# $$corner, differential at SE by column"; \
		grep '^# ' build/readwrite_sweep/spec/readwrite/$$corner/command.log || echo "no columns at $$corner"; \
	  done; \
	} | tee doc/records/readwrite_sweep.txt

# Setup and hold of each input group and the shortest clock period, on the extracted array at ss and ff
timing: deps netlists layout
	@mkdir -p doc/records
	@{ echo "# Recorded by make timing: input setup and hold and the shortest period, extracted array, 0.2 ns step"; \
	  $(SIGNOFF) sim signoff/keirow.toml timing --corner ss,ff --samples 0 -j 1 --out build/timing 2>&1; \
	  for corner in ss ff; do \
		echo "# $$corner, each search"; \
		grep '^# ' build/timing/spec/timing/$$corner/command.log || echo "no searches at $$corner"; \
	  done; \
	} | tee doc/records/timing.txt

# The shortest low phase at the 20 ns period alone, the step of make timing that cuts the write pulse and window
timing-low-phase: deps netlists layout
	@mkdir -p doc/records
	@{ echo "# Recorded by make timing-low-phase: a read and a write in every cycle at 20 ns with the low phase shortened, extracted array, 0.2 ns step"; \
	  $(SIGNOFF) sim signoff/keirow.toml timing_low_phase --corner ss,ff --samples 0 -j 2 --out build/timing_low_phase 2>&1; \
	  for corner in ss ff; do \
		echo "# $$corner, each low phase"; \
		grep '^# ' build/timing_low_phase/spec/timing_low_phase/$$corner/command.log || echo "no steps at $$corner"; \
	  done; \
	} | tee doc/records/timing_low_phase.txt

# A read in the cycle after a weak write at tt's code, beside the same read after an idle cycle
weak-then-read: deps netlists layout
	@mkdir -p doc/records
	@{ echo "# Recorded by make weak-then-read: reads after a weak write and after an idle cycle, TE high, extracted array, tt, 50 ps step"; \
	  $(SIGNOFF) sim signoff/keirow.toml weak_then_read --corner tt --samples 0 --out build/weak_then_read 2>&1; \
	  echo "# tt, differential at SE by column"; \
	  grep '^# ' build/weak_then_read/spec/weak_then_read/tt/command.log || echo "no columns at tt"; \
	} | tee doc/records/weak_then_read.txt

# A read, CLK held low for 10 us, and a read after the stop, at ff
clock-stop: deps netlists layout
	@mkdir -p doc/records
	@{ echo "# Recorded by make clock-stop: DOUT and the replica bitline through a 10 us stop with CLK low, extracted array, ff"; \
	  $(SIGNOFF) sim signoff/keirow.toml clock_stop --corner ff --samples 0 --out build/clock_stop 2>&1; \
	  grep '^# ' build/clock_stop/spec/clock_stop/ff/command.log || echo "no words at ff"; \
	} | tee doc/records/clock_stop.txt

# The model against transistors at every SAEC code, and its weak-write levels against the staircase at every WWC code
model-codes: deps netlists layout
	@mkdir -p doc/records
	@{ echo "# Recorded by make model-codes: model and extracted-array access at every SAEC code, weak-write levels and flips at every WWC code, tt"; \
	  $(SIGNOFF) sim signoff/keirow.toml model_codes --corner tt --samples 0 --out build/model_codes 2>&1; \
	  echo "# Every figure of the run, the weak-write levels from the model and the flips from the staircase"; \
	  grep ' = ' build/model_codes/spec/model_codes/tt/command.log || echo "no figures in the run's log"; \
	} | tee doc/records/model_codes.txt

# A weak write at tt's code on cells 2% either side of the reach, with the picture of how each is decided
# The trim table's reach is the widest over temperature, which at tt is now found at 85 C, so the
# marginal cells run there
weakwrite-marginal: deps netlists
	@mkdir -p doc/records
	@{ echo "# Recorded by make weakwrite-marginal: one weak write on a cell 2% weaker and one 2% stronger than the reach, tt at 85 C, schematic"; \
	  $(SIGNOFF) sim signoff/keirow.toml weakwrite_marginal --corner tt --at temp=85 --samples 0 --out build/weakwrite_marginal 2>&1; \
	  $(PYTHON) scripts/plot_marginal.py build/weakwrite_marginal/spec/weakwrite_marginal/tt_temp_85.0 doc/weakwrite_marginal.png 2>&1; \
	} | tee doc/records/weakwrite_marginal.txt

# Energy of a cycle with a read, a write, both and the clock alone, and each block's share of the pattern
energy: deps netlists layout
	@mkdir -p doc/records
	@{ echo "# Recorded by make energy: energy per cycle by operation and by block, and each block's share of the pattern, extracted array, tt, 0.4 ns step with bypass"; \
	  $(SIGNOFF) sim signoff/keirow.toml energy --corner tt --samples 0 --out build/energy 2>&1; \
	  echo "# Every figure of the run, with the energy of each counted cycle"; \
	  grep -e ' = ' -e '^# ' build/energy/spec/energy/tt/command.log || echo "no figures in the run's log"; \
	} | tee doc/records/energy.txt

# Each block's shortest bench once at the crossings beyond the sign-off corners
CROSSINGS := ss_1v95 ff_1v5 sf_cold fs_hot ff_res_high ss_res_low
CROSSING_BENCHES := snm sense weakwrite access

crossings: deps netlists layout
	@mkdir -p doc/records
	@{ echo "# Recorded by make crossings: $(CROSSING_BENCHES) at $(CROSSINGS), nominal cells"; \
	  $(SIGNOFF) sim crossings/keirow_crossings.toml $(CROSSING_BENCHES) \
		--corner $(subst $(space),$(comma),$(CROSSINGS)) --samples 0 -j $(JOBS) --out build/crossings 2>&1; \
	} | tee doc/records/crossings.txt

clean:
	rm -rf build
