# Humshunt: unit tests, sign-off and the typical-corner benches

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := function sharing output ohmic stability startup loadstep overhead bias psrr drift sense_block

.PHONY: test unit signoff sim clean

test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

# every configuration, whole; only a last line of SIGNOFF PASS is signed off
signoff:
	@for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# the regulator's benches at the typical corner, one row a bench
sim:
	@echo "| Bench | Figures at tt (schematic) |"
	@echo "|---|---|"
	@for bench in $(BENCHES); do \
	  $(SIGNOFF) sim signoff/humshunt.toml $$bench --corner tt | head -n 1 | sed -e "s/^$$bench tt[^:]*: /| $$bench | /" -e 's/$$/ |/'; \
	done

clean:
	rm -rf build .pytest_cache tests/__pycache__ benches/__pycache__
