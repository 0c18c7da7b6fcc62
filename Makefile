# Bidport: the 16 x 16 two-port register file.
#   make        the main job: the 50 MHz function bench of the whole macro at tt
#   make test   the tests: stimulus up to date, one timed sample of each bench, and
#               the whole sign-off (signoff run signoff/bidport.toml)
#   make stim   writes benches/stim/*.inc again from benches/stimulus.py
CONFIG = signoff/bidport.toml
SIGNOFF ?= signoff
PYTHON ?= python3

.PHONY: all function stim check-stim timing test

all: function

function:
	$(SIGNOFF) sim $(CONFIG) macro --corner tt --out build/make/function
	@grep -h "errors = " build/make/function/spec/macro/*/run.log | tail -1

stim:
	$(PYTHON) benches/stimulus.py benches/stim

# The committed stimulus must be what its generator writes.
check-stim:
	rm -rf build/stim && $(PYTHON) benches/stimulus.py build/stim
	diff -r benches/stim build/stim
	@echo "stimulus: benches/stim is what benches/stimulus.py writes"

# One sample (or one run) of each bench, timed, on one core each (the sign-off's
# time budget is projected from these in README.md).
TIMED = write hnm vmin read macro lone1
timing:
	@for b in $(TIMED); do \
	  start=$$(date +%s.%N); \
	  $(SIGNOFF) sim $(CONFIG) $$b --corner tt --samples 2 --at vdd=1.5 --at temp=27 -j 1 --out build/timing/$$b > build/timing.$$b.log 2>&1; rc=$$?; \
	  end=$$(date +%s.%N); \
	  echo "timing: $$b at tt, 1.5 V, 27 C, two samples, one core: $$(echo "$$end - $$start" | bc) s for $$(grep -c "^$$b " build/timing.$$b.log) printed run(s) (exit $$rc)"; \
	  [ $$rc -eq 0 ] || { cat build/timing.$$b.log; exit 1; }; \
	done

test: check-stim timing
	$(SIGNOFF) run $(CONFIG)
