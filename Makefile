# Bidport: the 16 x 16 two-port register file.
#   make        the main job: the 50 MHz function bench of the whole macro at tt
#   make test   the tests: stimulus up to date, timed runs of the benches, and the
#               whole sign-off (signoff run signoff/bidport.toml)
#   make stim   writes benches/stim/*.inc again from benches/stimulus.py
#   make plots  writes the PNG plots in docs/ again (docs/plots.py)
#   make ctrl-deck  writes benches/ctrl.sp again from benches/ctrl_deck.py
SHELL := /bin/bash
CONFIG = signoff/bidport.toml
SIGNOFF ?= signoff
PYTHON ?= python3

.PHONY: all function stim ctrl-deck plots check-stim timing runtimes test

all: function

function:
	$(SIGNOFF) sim $(CONFIG) macro --corner tt --out build/make/function
	@grep -h "errors = " build/make/function/spec/macro/*/run.log | tail -1

stim:
	$(PYTHON) benches/stimulus.py benches/stim

ctrl-deck:
	$(PYTHON) benches/ctrl_deck.py benches/ctrl.sp

# The PNG plots in docs/ (needs matplotlib): docs/plots.py.
plots:
	$(PYTHON) docs/plots.py

# The committed stimulus and control bench must be what their generators write.
check-stim:
	rm -rf build/stim && $(PYTHON) benches/stimulus.py build/stim
	diff -r benches/stim build/stim
	@echo "stimulus: benches/stim is what benches/stimulus.py writes"
	$(PYTHON) benches/ctrl_deck.py build/ctrl.sp
	diff benches/ctrl.sp build/ctrl.sp
	@echo "ctrl deck: benches/ctrl.sp is what benches/ctrl_deck.py writes"

# Timed runs for the run-time projection in README.md, each on one core, side by side:
# two samples of each sampled bench (signoff takes 0 or at least 2) and one whole-macro
# transient (the read bench); the macro bench's own runs are timed from the sign-off's
# run folders afterwards (runtimes).
SAMPLED = write hnm vmin
timing:
	@mkdir -p build/timing
	@for b in $(SAMPLED) read; do \
	  if [ $$b = read ]; then n=0; else n=2; fi; \
	  ( start=$$(date +%s.%N); \
	    $(SIGNOFF) sim $(CONFIG) $$b --corner tt --samples $$n --at vdd=1.5 --at temp=27 -j 1 --out build/timing/$$b > build/timing/$$b.log 2>&1; rc=$$?; \
	    end=$$(date +%s.%N); \
	    echo "timing: $$b at tt, 1.5 V, 27 C, $$n samples (0: one nominal run), one core: $$(echo "$$end - $$start" | bc) s (exit $$rc)"; \
	    [ $$rc -eq 0 ] || cat build/timing/$$b.log; exit $$rc ) & \
	done; fail=0; for j in 1 2 3 4; do wait -n || fail=1; done; exit $$fail

# Wall time of each whole-macro run of the last signoff run: its deck written, its log last written.
runtimes:
	@for d in build/signoff/bidport/spec/macro/* build/signoff/bidport/spec/read/* build/signoff/bidport/spec/power/* build/signoff/bidport/spec/standby/*; do \
	  [ -f $$d/run.sp ] && [ -f $$d/run.log ] || continue; \
	  echo "runtime: $$d $$(( $$(stat -c %Y $$d/run.log) - $$(stat -c %Y $$d/run.sp) )) s"; \
	done

test: check-stim timing
	$(SIGNOFF) run $(CONFIG); rc=$$?; $(MAKE) --no-print-directory runtimes; exit $$rc
