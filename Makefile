# Humshunt: unit tests, sign-off and the typical-corner benches

# The Python packages live in a virtual environment under build/, made on first use; its bin/ comes first on PATH,
# so the command benches that signoff starts find the same python3.
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
PYTHON ?= python3
PYTHON_EXE ?= python3
SIGNOFF ?= signoff
JOBS ?= $(shell nproc)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := function sharing output ohmic stability startup loadstep overhead bias psrr drift sense_block belowrange slowramp linestep group model

.PHONY: test unit gds plots signoff sim crossings mismatch datasheet clean

test: unit gds signoff

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt
	touch $@

unit: $(VENV)/installed
	$(PYTHON) -m pytest -q tests

# the drawn core, and its extracted netlist with the fingers merged for the whole-circuit benches;
# PYTHON_EXE must have the klayout module
gds: $(VENV)/installed
	$(PYTHON_EXE) layout/core.py
	$(SIGNOFF) extract signoff/core.toml hs_core
	$(PYTHON) layout/merge_fingers.py build/extracted/hs_core.spice build/extracted/hs_core_merged.spice

# the layout picture in doc/
plots: gds
	$(PYTHON_EXE) layout/plot.py

# the datasheet's table and curves from the last signoff run in build/signoff, with the model's long records,
# and the layout picture
datasheet: plots
	$(PYTHON) scripts/datasheet.py

# every configuration, whole; only a last line of SIGNOFF PASS is signed off
signoff:
	@for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# the regulator's benches at the typical corner without mismatch samples, in one parallel run, one row a bench,
# then every row's verdict; the whole log stays in build/sim.txt. signoff sim exits 1 when a row misses, and so
# does this target, after the table
sim: gds
	@status=0; $(SIGNOFF) sim signoff/humshunt.toml $(BENCHES) --corner tt --samples 0 -j $(JOBS) --out build/sim \
	  > build/sim.txt 2>&1 || status=$$?; \
	echo "| Bench | Figures at tt (schematic cells round the extracted core) |"; \
	echo "|---|---|"; \
	for bench in $(BENCHES); do \
	  figures=$$(sed -n "s/^$$bench tt: //p" build/sim.txt); \
	  echo "| $$bench | $${figures:-no figures, see build/sim.txt} |"; \
	done; \
	grep '^row ' build/sim.txt; \
	exit $$status

# short benches at the crossings of process, temperature, supply and passives, outside CI
CROSSING_CONFIG := signoff/crossings/humshunt_crossings.toml
CROSSINGS := fs_hot_low sf_cold_high ss_cold_low ff_hot_high
CROSSING_BENCHES := function ohmic startup loadstep belowrange
CROSSING_RUNS := $(foreach bench,$(CROSSING_BENCHES),$(foreach corner,$(CROSSINGS),build/crossings/$(bench).$(corner).txt))

# fixed-seed mismatch, outside CI: sharing at tt and at ff_cold (where its ramp peaks), function at tt and at ff_hot
# (where its nominal is highest), ohmic at tt
SHARING_SAMPLES_FULL := 100
SHARING_COLD_SAMPLES_FULL := 30
MISMATCH_SAMPLES_FULL := 30
SHARING_SAMPLES ?= $(SHARING_SAMPLES_FULL)
SHARING_COLD_SAMPLES ?= $(SHARING_COLD_SAMPLES_FULL)
MISMATCH_SAMPLES ?= $(MISMATCH_SAMPLES_FULL)
MISMATCH_RUNS := sharing.tt.$(SHARING_SAMPLES) sharing.ff_cold.$(SHARING_COLD_SAMPLES) function.tt.$(MISMATCH_SAMPLES) function.ff_hot.$(MISMATCH_SAMPLES) ohmic.tt.$(MISMATCH_SAMPLES)
MISMATCH_JOBS ?= $(JOBS)

# The tables keep doc/*.md up to its "## Results" heading and rewrite the rest. A bench that crashes or misses a
# row is recorded like any other, so the targets finish and the table shows the failure.
crossings: gds
	@rm -rf build/crossings
	@mkdir -p build/crossings
	@$(MAKE) --no-print-directory -j $(JOBS) $(CROSSING_RUNS)
	@{ sed -n '1,/^## Results/p' doc/crossings.md; \
	  echo; \
	  echo "Run of $$(date -u +%Y-%m-%d) on commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- cells benches signoff || echo ' with uncommitted changes'). Every figure is from the schematic cells round the extracted core."; \
	  echo; \
	  echo "| Bench | Crossing | Figures (schematic) | Rows (schematic) |"; \
	  echo "|---|---|---|---|"; \
	  for bench in $(CROSSING_BENCHES); do \
	    for corner in $(CROSSINGS); do \
	      log=build/crossings/$$bench.$$corner.txt; \
	      figures=$$(sed -n "s/^$$bench $$corner: //p" $$log); \
	      rows=$$(sed -n -e 's/; [0-9]* values.*//' -e 's/^row //p' $$log | awk 'NR > 1 { printf "<br>" } { printf "%s", $$0 }'); \
	      echo "| $$bench | $$corner | $${figures:-no figures: $$(tail -n 1 $$log)} | $$rows |"; \
	    done; \
	  done; } > build/crossings/table.md
	@mv build/crossings/table.md doc/crossings.md

build/crossings/%.txt:
	-$(SIGNOFF) sim $(CROSSING_CONFIG) $(basename $*) --corner $(subst .,,$(suffix $*)) --samples 0 -j 1 \
	  --out build/crossings/$* > $@.part 2>&1
	@mv $@.part $@

mismatch: gds
	@rm -rf build/mismatch
	@mkdir -p build/mismatch
	@for run in $(MISMATCH_RUNS); do \
	  bench=$${run%%.*}; rest=$${run#*.}; corner=$${rest%.*}; samples=$${rest##*.}; \
	  echo "$(SIGNOFF) sim signoff/humshunt.toml $$bench --corner $$corner --samples $$samples -j $(MISMATCH_JOBS)"; \
	  start=$$(date +%s); \
	  $(SIGNOFF) sim signoff/humshunt.toml $$bench --corner $$corner --samples $$samples -j $(MISMATCH_JOBS) \
	    --out build/mismatch/$$bench.$$corner > build/mismatch/$$bench.$$corner.txt 2>&1; \
	  echo $$(( $$(date +%s) - start )) > build/mismatch/$$bench.$$corner.seconds; \
	done
	@{ sed -n '1,/^## Results/p' doc/mismatch.md; \
	  echo; \
	  echo "Run of $$(date -u +%Y-%m-%d) on commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- cells benches signoff || echo ' with uncommitted changes'), on $(MISMATCH_JOBS) cores. Every figure is from the schematic cells round the extracted core."; \
	  if [ $(SHARING_SAMPLES) -lt $(SHARING_SAMPLES_FULL) ] || [ $(SHARING_COLD_SAMPLES) -lt $(SHARING_COLD_SAMPLES_FULL) ] || [ $(MISMATCH_SAMPLES) -lt $(MISMATCH_SAMPLES_FULL) ]; then \
	    echo "This is a short run. The full one takes $(SHARING_SAMPLES_FULL) samples of sharing at tt, $(SHARING_COLD_SAMPLES_FULL) at ff_cold and $(MISMATCH_SAMPLES_FULL) of function and ohmic."; \
	  fi; \
	  echo; \
	  echo "| Bench | Corner | Samples | Seconds | Figures over the samples (schematic) | Rows (schematic) |"; \
	  echo "|---|---|---|---|---|---|"; \
	  for run in $(MISMATCH_RUNS); do \
	    bench=$${run%%.*}; rest=$${run#*.}; corner=$${rest%.*}; samples=$${rest##*.}; \
	    log=build/mismatch/$$bench.$$corner.txt; \
	    figures=$$(sed -n "s/^$$bench $$corner mismatch: //p" $$log); \
	    rows=$$(sed -n -e 's/; [0-9]* values.*//' -e 's/^row //p' $$log | awk 'NR > 1 { printf "<br>" } { printf "%s", $$0 }'); \
	    echo "| $$bench | $$corner | $$samples | $$(cat build/mismatch/$$bench.$$corner.seconds) | $${figures:-no figures: $$(tail -n 1 $$log)} | $$rows |"; \
	  done; } > build/mismatch/table.md
	@mv build/mismatch/table.md doc/mismatch.md

clean:
	rm -rf build .pytest_cache tests/__pycache__ benches/__pycache__
