# Bidport: the 16 x 16 two-port register file.
#   make        the main job: the 50 MHz function bench of the whole macro at tt
#   make test   the tests: the column's layout written (make layout), stimulus up to
#               date, and the whole sign-off: the macro's (signoff run
#               signoff/bidport.toml, then each run's time from its run folders, make
#               runtimes) and the drawn column's own (signoff run signoff/bp_column.toml)
#   make timing timed runs of the sampled benches and one macro transient, one core each
#               (not part of make test: make runtimes reads the sign-off's own runs)
#   make stim   writes benches/stim/*.inc again from benches/stimulus.py
#   make plots  writes the PNG plots in docs/ again (docs/plots.py)
#   make curves the datasheet's curves against supply and temperature (signoff/curves.toml)
#   make datasheet-plots  the datasheet's plots from the last sign-off's and make curves' values
#   make layout the drawn cells' GDS, build/gds/NAME.gds (layout/NAME.tcl, Magic)
#   make layout-png  the PNG views of the drawn column in docs/ (docs/layout_png.py)
#   make ctrl-deck  writes benches/ctrl.sp again from benches/ctrl_deck.py
#   make setuphold-check-deck  the setup and hold check's deck, build/benches/setuphold_check.sp
#                   (benches/setuphold_deck.py, at the figures of model/setuphold_figures.csv;
#                   make test makes it first, for the row setuphold_check)
#   make setuphold-sweep  the setup and hold sweep at every corner, 1.5 and 1.95 V, which writes
#                   model/setuphold_figures.csv again (not part of make test; some 108 core-minutes)
#   make vmin-sweep  the vmin bench at 200 samples, 25 mV steps down from 1.5 V, at the cold
#                   corners: the lowest supply with no failure (not part of make test)
#   make runtimes   each bench's runs, time a run, time points and memory in the last
#                   sign-off run, against the budget, and its core time
#   make stepcheck  each macro bench at its own time points and at a fixed 0.1 ns step
#                   (design-review findings 19 and 21; not part of make test)
#   make bist       the March C- controller's bench in Icarus (tests/bist_tb.sv, rtl/bp_bist.sv)
#   make model-table  the timed model's table, model/bp_rf16x16_timing.svh, again: the model
#                   bench's block runs at the five corners and three supplies, then model/timing.py
#   make bist-flow  the March C- controller (rtl/bp_bist.sv) through the stock OpenROAD flow,
#                   routed and timed at the slow and fast corners (flow/bist_flow.sh)
SHELL := /bin/bash
CONFIG = signoff/bidport.toml
SIGNOFF ?= signoff
PYTHON ?= python3

.PHONY: vmin-sweep all function stim ctrl-deck setuphold-check-deck setuphold-sweep plots layout-png check-stim timing runtimes test layout model-tb model-table bist bist-flow curves datasheet-plots

all: function

function: layout
	$(SIGNOFF) sim $(CONFIG) macro --corner tt --out build/make/function
	@grep -h "errors = " build/make/function/spec/macro/*/run.log | tail -1

stim:
	$(PYTHON) benches/stimulus.py benches/stim

ctrl-deck:
	$(PYTHON) benches/ctrl_deck.py benches/ctrl.sp

# The PNG plots in docs/ (needs matplotlib): docs/plots.py.
plots:
	$(PYTHON) docs/plots.py

# The datasheet's curves, not signed off (signoff/curves.toml): write against supply on the
# macro's own drive at fs_cold and ss_cold, read against supply at ss_cold, standby against
# temperature at ff_hot. signoff sim forces every row of a bench to these conditions, and rows
# held elsewhere (ra_setup_*, q_hold_time) are then missed: each curve is judged by its points
# in values.csv, not by signoff's exit.
CURVES = build/curves
CURVE_JOBS ?= 4
# name:bench:corners:vdd:temp:row:points[:one more --at, the read's own RA lead for its RA rows]
CURVE_RUNS = write:write_twin:fs_cold,ss_cold:1.5,1.65,1.8,1.95:0:curve_write_vdd:8 \
	read:read:ss_cold:1.8,1.95:0:curve_read_vdd:2:ra_lead=5 \
	standby:standby:ff_hot:1.95:27,55:curve_standby_temp:2
curves: layout
	@for r in $(CURVE_RUNS); do \
	  IFS=: read name bench corners vdd temp row n more <<< "$$r"; \
	  echo "curves: $$row ($$bench at $$corners, $$vdd V, $$temp C)"; start=$$(date +%s); \
	  $(SIGNOFF) sim signoff/curves.toml $$bench --corner $$corners --at vdd=$$vdd --at temp=$$temp \
	    $${more:+--at $$more} -j $(CURVE_JOBS) --out $(CURVES)/$$name > $(CURVES)-$$name.log 2>&1; \
	  got=$$(grep -c "^$$row," $(CURVES)/$$name/spec/values.csv 2>/dev/null); \
	  echo "curves: $$row: $${got:-0} of $$n points in $$(( $$(date +%s) - start )) s"; \
	  [ "$${got:-0}" -eq $$n ] || { echo "curves: $$row is missing points, see $(CURVES)-$$name.log"; exit 1; }; \
	done

# The datasheet's plots in docs/ (needs matplotlib): docs/datasheet_plots.py, from the last
# sign-off run's spec/values.csv and make curves' (VALUES=... for other runs').
VALUES ?= build/signoff/bidport/spec/values.csv $(CURVES)/write/spec/values.csv \
	$(CURVES)/read/spec/values.csv $(CURVES)/standby/spec/values.csv
datasheet-plots:
	$(PYTHON) docs/datasheet_plots.py $(VALUES)

# The PNG views of the drawn column in docs/ (docs/layout_png.py), from the GDS of make
# layout; needs a Python with the klayout module ($PYTHON_EXE on this kind of machine).
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
layout-png: layout
	$(KLAYOUT_PYTHON) docs/layout_png.py

# The committed stimulus and control bench must be what their generators write.
check-stim:
	rm -rf build/stim && $(PYTHON) benches/stimulus.py build/stim
	diff -r benches/stim build/stim
	@echo "stimulus: benches/stim is what benches/stimulus.py writes"
	$(PYTHON) benches/ctrl_deck.py build/ctrl.sp
	diff benches/ctrl.sp build/ctrl.sp
	@echo "ctrl deck: benches/ctrl.sp is what benches/ctrl_deck.py writes"

# Timed runs, each on one core, side by side (design-review finding 13's first projection;
# CI now reads each run's time from the sign-off's own run folders, make runtimes, and does
# not run this serial target, which took some 3.5 minutes of CI's wall time): two samples of
# each sampled bench (signoff takes 0 or at least 2) and one whole-macro
# transient (the read bench at its stimulus's own RA lead, 5 ns, so that the rows with
# other leads make no runs of their own); the macro bench's own runs are timed from the
# sign-off's run folders afterwards (runtimes). A sampled bench passes on signoff's exit 0;
# the read run on a finished transient with every word read right, since signoff exits 1
# there on a row forced to tt that holds another corner (ra_setup_inside_fails, missed by
# design of its run at tt).
SAMPLED = write hnm vmin
timing:
	@mkdir -p build/timing
	@for b in $(SAMPLED) read; do \
	  if [ $$b = read ]; then n=0; lead="--at ra_lead=5"; else n=2; lead=; fi; \
	  ( start=$$(date +%s.%N); \
	    $(SIGNOFF) sim $(CONFIG) $$b --corner tt --samples $$n --at vdd=1.5 --at temp=27 $$lead -j 1 --out build/timing/$$b > build/timing/$$b.log 2>&1; rc=$$?; \
	    end=$$(date +%s.%N); \
	    echo "timing: $$b at tt, 1.5 V, 27 C, $$n samples (0: one nominal run), one core: $$(echo "$$end - $$start" | bc) s (exit $$rc)"; \
	    if [ $$b = read ]; then \
	      logs=$$(ls build/timing/read/spec/read/*/run.log 2>/dev/null); \
	      if [ -n "$$logs" ] && grep -q '^transient of' $$logs && ! grep -q '^errors = [1-9]' $$logs && grep -q '^errors = 0' $$logs; then rc=0; \
	      else echo "timing: the read run did not finish with every word right"; rc=1; fi; \
	    fi; \
	    [ $$rc -eq 0 ] || cat build/timing/$$b.log; exit $$rc ) & \
	done; fail=0; for j in 1 2 3 4; do wait -n || fail=1; done; exit $$fail

# Run time of each ngspice run of the last signoff run (tests/runtimes.py), from each run's own
# profile (rusage all): per bench its runs, time a run, time points, iterations, peak memory and
# runs at once, beside the architecture's budget; and the sign-off's core time. It fails when a
# run has no log or no profile.
runtimes:
	$(PYTHON) tests/runtimes.py build/signoff/bidport

# The drawn layouts, in LAYOUTS' order (a parent after the cells it places): Magic in batch
# runs layout/NAME.tcl, which writes build/gds/NAME.gds. The old GDS goes first, so that a
# script that stops early leaves none and the target fails.
LAYOUTS = bp_column bp_wldrv bp_predec bp_dec4to16 bp_core
MAGIC_RC = $$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
layout:
	@mkdir -p build/gds
	@for c in $(LAYOUTS); do \
	  rm -f build/gds/$$c.gds; \
	  echo "layout: $$c (layout/$$c.tcl)"; \
	  magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/$$c.tcl < /dev/null > build/gds/$$c.log 2>&1; \
	  test -s build/gds/$$c.gds || { tail -20 build/gds/$$c.log; echo "layout: no build/gds/$$c.gds was written"; exit 1; }; \
	done

# An Icarus bench of the model (model-tb, bist): $(1) its name, $(2) its folder (which holds
# its generated include), $(3) its sources. It fails when the compile fails or warns, the run
# stops ($fatal, a harness past its cycle count) or reports a run-time error, or the run's
# last line is not "failures = N", the figure its row judges.
define icarus_run
@iverilog -g2012 -Wall -I model -I $(2) -o $(2)/run.vvp $(3) > $(2)/compile.log 2>&1; rc=$$?; \
  cat $(2)/compile.log; \
  if [ $$rc -ne 0 ] || [ -s $(2)/compile.log ]; then echo "$(1): compile failed or warned"; exit 1; fi
@vvp -n $(2)/run.vvp > $(2)/run.log 2>&1; rc=$$?; cat $(2)/run.log; \
  if [ $$rc -ne 0 ]; then echo "$(1): the run stopped (exit $$rc)"; exit 1; fi; \
  if grep -q "ERROR" $(2)/run.log; then echo "$(1): run-time error in the log"; exit 1; fi; \
  tail -1 $(2)/run.log | grep -Eq '^failures = [0-9]+$$' || { echo "$(1): no failures line at the end"; exit 1; }
endef

# The timed model's own bench in Icarus (tests/model_tb.sv; architecture, The timed model): the
# expected setup and hold from model/setuphold_figures.csv and the minimum write voltage from the
# sign-off rows (tests/model_limits.py),
# then compile and run. It prints "failures = N" last, which the row model_behaviour judges;
# it exits non-zero when the limits cannot be read, the compile fails or warns, the run stops
# ($fatal, a time-out) or reports a run-time error, or the failures line is missing.
MODEL_TB = build/model_tb
model-tb:
	@rm -rf $(MODEL_TB); mkdir -p $(MODEL_TB)
	@$(PYTHON) tests/model_limits.py $(CONFIG) $(MODEL_TB)/limits.svh > /dev/null
	$(call icarus_run,model-tb,$(MODEL_TB),model/bp_rf16x16.sv tests/model_tb.sv)

# The March C- controller's bench in Icarus (tests/bist_tb.sv; architecture, The self-test): the
# timing budget at the controller's macro-facing pins from model/setuphold_figures.csv and the
# sign-off rows (flow/io_budget.py,
# into build/bist/, never committed), then compile rtl/bp_bist.sv with the timed model and the
# bench, and run. It prints "failures = N" last, which the row bist_function judges; it exits
# non-zero when the budget cannot be written, the compile fails or warns, the run stops ($fatal,
# a harness past its cycle count) or reports a run-time error, or the failures line is missing.
BIST_TB = build/bist
bist:
	@rm -rf $(BIST_TB); mkdir -p $(BIST_TB)
	@$(PYTHON) flow/io_budget.py svh $(BIST_TB)/io_budget.svh > /dev/null
	$(call icarus_run,bist,$(BIST_TB),model/bp_rf16x16.sv rtl/bp_bist.sv tests/bist_tb.sv)

# The March C- controller's OpenROAD flow (architecture, The self-test; bench bist_flow):
# flow/bist_flow.sh runs rtl/bp_bist.sv alone through the stock flow at $FLOW_HOME (sky130hd,
# flow/config.mk, flow/bp_bist.sdc) in build/flow, times the routed database at the slow and
# fast corners one at a time, and prints setup_slack_ns, hold_slack_ns and violations (route
# DRC and antennas) last; it exits non-zero when a step, report or line is missing.
# make bist-flow BIST_RTL=FILE runs it on another file (a trial stand-in).
BIST_RTL ?= rtl/bp_bist.sv
bist-flow:
	@BIST_RTL=$(BIST_RTL) bash flow/bist_flow.sh

# Every sign-off run always runs, each ending on its verdict line (SIGNOFF ...) in the log; the
# test fails if any fails. The layout comes first: the leaves' and the core's configurations
# check build/gds. The drawn cells' own configurations start when the macro's reaches its
# faults (build/signoff/bidport/faults appears), which run on about two of the eight cores for
# some nine minutes, or when the macro's run ends, whichever comes first; each writes
# build/signoff-NAME.log, printed after the macro's.
LEAF_CONFIGS = signoff/bp_column.toml signoff/bp_wldrv.toml signoff/bp_predec.toml signoff/bp_core.toml
test: layout check-stim setuphold-check-deck
	@rm -f build/bidport.done build/signoff-*.log build/signoff-*.rc
	@( while [ ! -d build/signoff/bidport/faults ] && [ ! -e build/bidport.done ]; do sleep 10; done; \
	   for c in $(LEAF_CONFIGS); do n=$$(basename $$c .toml); \
	     $(SIGNOFF) run $$c > build/signoff-$$n.log 2>&1; echo $$? > build/signoff-$$n.rc; done ) & \
	$(SIGNOFF) run $(CONFIG); rc=$$?; touch build/bidport.done; wait; \
	$(MAKE) --no-print-directory runtimes; rc_rt=$$?; \
	rc_leaf=0; for c in $(LEAF_CONFIGS); do n=$$(basename $$c .toml); cat build/signoff-$$n.log; \
	  r=$$(cat build/signoff-$$n.rc 2>/dev/null || echo missing); echo "test: $$c exited $$r"; \
	  [ "$$r" = 0 ] || rc_leaf=1; done; \
	echo "test: signoff/bidport.toml exited $$rc, make runtimes $$rc_rt"; \
	[ $$rc -eq 0 ] && [ $$rc_rt -eq 0 ] && [ $$rc_leaf -eq 0 ]

# ---- Step check of the macro benches (design-review findings 19 and 21) ----
#   make stepcheck          every macro bench below, at most SC_JOBS runs at once
#   make stepcheck-BENCH    one bench (macro, read, power, model, standby, lone1)
# Each bench (the model bench: its reference read) runs at two conditions, tt and the corner of
# its worst figure, each at its deck's own time points (its tmax, and its forced windows where
# it has them, no step over 0.1 ns across the latch edges and the measured ones) and with tmax
# at a fixed 0.1 ns everywhere (the forced windows kept): 4 runs a bench, one thread each, each
# in its own folder
# build/stepcheck/BENCH/CORNER_VDDV_TEMPC_tmaxSTEP (STEP "deck" for the deck's own). The report
# compares each figure the deck prints at the two: counts (errors, pattern_errors, ...) must be
# equal, every other figure within 2 % of its value at 0.1 ns. A figure of a few mV or a drift
# of a few % is printed with both values and judged on the same 2 %.
STEPCHECK = build/stepcheck
SC_BENCHES = macro read power model standby lone1
# corner:vdd:temp, the rows' own conditions (README's results table)
SC_COND_macro = tt:1.8:27 sf_hot:1.95:85
SC_COND_read = tt:1.5:0 ss_cold:1.5:0
SC_COND_power = tt:1.8:27 tt:1.5:27
# the model bench's reference read (benches/model_read.sp) at its earliest block runs' corner
SC_COND_model = tt:1.5:27 ff_hot:1.95:85
SC_COND_standby = ff_hot:1.95:85 tt:1.95:27
SC_COND_lone1 = ff_hot:1.95:85 tt:1.95:27
# the deck's own step ("deck": no --at tmax) and the fixed 0.1 ns, in seconds
SC_STEPS = deck 1e-10
SC_STEP_macro = $(SC_STEPS)
SC_STEP_read = $(SC_STEPS)
SC_STEP_power = $(SC_STEPS)
SC_STEP_model = $(SC_STEPS)
SC_STEP_standby = $(SC_STEPS)
SC_STEP_lone1 = $(SC_STEPS)
# counts that must be equal at both steps
SC_COUNTS = errors reads bits_wrong pattern_errors q_errors
SC_JOBS = 4
# each deck's largest step in its forced windows differs by design; the model bench: a full
# run only (its block runs take no tmax), its figures in command.log; its run times and time
# points are not compared, nor the model's own figures and their
# differences from the transistors' (access_macro_ns and t_q_min_macro_ns set them)
SC_AT_model = --at blocks_only=0
SC_LOG_model = command.log
SC_DONE_model = ^access_macro_ns =
SC_SKIP = (_s|_points|_step_ns)$$
SC_SKIP_model = (_s|_points|_step_ns|_model_ns|_late_ns|_early_ns|_pct)$$

sc_name = $(word 1,$(subst :, ,$(1)))_$(word 2,$(subst :, ,$(1)))V_$(word 3,$(subst :, ,$(1)))C_tmax$(2)
sc_runs = $(foreach c,$(SC_COND_$(1)),$(foreach s,$(SC_STEP_$(1)),$(STEPCHECK)/$(1)/$(call sc_name,$(c),$(s)).done))

.PHONY: stepcheck stepcheck-report $(addprefix stepcheck-,$(SC_BENCHES))

stepcheck: layout
	-@$(MAKE) --no-print-directory -k -j$(SC_JOBS) $(foreach b,$(SC_BENCHES),$(call sc_runs,$(b)))
	@$(MAKE) --no-print-directory stepcheck-report SC_REPORT="$(SC_BENCHES)"

$(addprefix stepcheck-,$(SC_BENCHES)): stepcheck-%: layout
	-@$(MAKE) --no-print-directory -k -j$(SC_JOBS) $(call sc_runs,$*)
	@$(MAKE) --no-print-directory stepcheck-report SC_REPORT="$*"

# One run: signoff sim at one corner, supply, temperature and tmax, one core, timed.
# NAME.done holds the wall time, signoff's exit (not 0 where a row forced to this corner is
# missed: standby_flat holds ff_hot only) and the log compared: the run at the condition alone
# (the shortest folder name; the read bench's RA rows add runs with their own RA lead), and
# a run whose log holds no finished transient
# leaves NAME.log and no NAME.done. A run
# that is done is not run again: after a change to a deck or a cell, rm -rf build/stepcheck.
define sc_rule
$(STEPCHECK)/$(1)/%.done:
	@mkdir -p $(STEPCHECK)/$(1)
	@set -- $$$$(echo $$* | sed -E 's/^(.+)_([0-9.]+)V_([0-9.]+)C_tmax(.+)$$$$/\1 \2 \3 \4/'); \
	out=$(STEPCHECK)/$(1)/$$*; rm -f $$@; \
	echo "stepcheck: $(1) at $$$$1, $$$$2 V, $$$$3 C, tmax $$$$4: $$$$out"; \
	start=$$$$(date +%s.%N); \
	if [ $$$$4 = deck ]; then step=; else step="--at tmax=$$$$4"; fi; \
	$(SIGNOFF) sim $(CONFIG) $(1) --corner $$$$1 --samples 0 --at vdd=$$$$2 --at temp=$$$$3 $$$$step $(SC_AT_$(1)) -j 1 --out $$$$out > $$$$out.log 2>&1; rc=$$$$?; \
	end=$$$$(date +%s.%N); wall=$$$$(echo "$$$$end - $$$$start" | bc); \
	log=$$$$(ls $$$$out/spec/$(1)/*/$(or $(SC_LOG_$(1)),run.log) 2>/dev/null | awk '{ print length($$$$0), $$$$0 }' | sort -n | head -1 | cut -d' ' -f2); \
	if [ -z "$$$$log" ] || ! grep -q '$(or $(SC_DONE_$(1)),^transient of)' $$$$log; then echo "stepcheck: $$$$out failed (exit $$$$rc, no finished run in its log), see $$$$out.log"; exit 1; fi; \
	echo "wall_s = $$$$wall" > $$@; echo "log = $$$$log" >> $$@; echo "signoff_exit = $$$$rc" >> $$@; \
	echo "stepcheck: $$$$out done in $$$$wall s"
endef
$(foreach b,$(SC_BENCHES),$(eval $(call sc_rule,$(b))))

# The comparison: for each bench and condition, each figure at both steps.
stepcheck-report:
	@fail=0; \
	for b in $(SC_REPORT); do \
	  case $$b in macro) conds="$(SC_COND_macro)"; steps="$(SC_STEP_macro)";; \
	    read) conds="$(SC_COND_read)"; steps="$(SC_STEP_read)";; \
	    power) conds="$(SC_COND_power)"; steps="$(SC_STEP_power)";; \
	    model) conds="$(SC_COND_model)"; steps="$(SC_STEP_model)";; \
	    standby) conds="$(SC_COND_standby)"; steps="$(SC_STEP_standby)";; \
	    lone1) conds="$(SC_COND_lone1)"; steps="$(SC_STEP_lone1)";; esac; \
	  set -- $$steps; s1=$$1; s4=$$2; \
	  for c in $$conds; do \
	    IFS=: read corner vdd temp <<< "$$c"; \
	    n1=$(STEPCHECK)/$$b/$${corner}_$${vdd}V_$${temp}C_tmax$$s1; n4=$(STEPCHECK)/$$b/$${corner}_$${vdd}V_$${temp}C_tmax$$s4; \
	    echo "== $$b, $$corner, $$vdd V, $$temp C: the deck's time points against tmax $$s4 s"; \
	    if [ ! -f $$n1.done ] || [ ! -f $$n4.done ]; then echo "   FAIL: a run is missing (see $$n1.log, $$n4.log)"; fail=1; continue; fi; \
	    l1=$$(sed -n 's/^log = //p' $$n1.done); l4=$$(sed -n 's/^log = //p' $$n4.done); \
	    echo "   wall time: $$(sed -n 's/^wall_s = //p' $$n1.done) s and $$(sed -n 's/^wall_s = //p' $$n4.done) s; $$(grep -h '^transient of\|^read_points' $$l1 | tail -1) and $$(grep -h '^transient of\|^read_points' $$l4 | tail -1)"; \
	    case $$b in model) skip='$(SC_SKIP_model)';; *) skip='$(SC_SKIP)';; esac; \
	    awk -v counts="$(SC_COUNTS)" -v skip="$$skip" ' \
	      BEGIN { nc = split(counts, cl, " "); for (i = 1; i <= nc; i++) iscount[cl[i]] = 1 } \
	      /^[A-Za-z_][A-Za-z0-9_]* = [-+0-9.eE]+$$/ && $$1 !~ skip { if (FILENAME == ARGV[1]) { if (!($$1 in a)) order[++n] = $$1; a[$$1] = $$3 } else b[$$1] = $$3 } \
	      END { bad = 0; \
	        printf "   %-16s %14s %14s %9s  %s\n", "figure", "deck", "0.1 ns", "diff", "verdict"; \
	        for (i = 1; i <= n; i++) { f = order[i]; \
	          if (!(f in b)) { printf "   %-16s %14s %14s %9s  FAIL (missing at 0.1 ns)\n", f, a[f], "-", "-"; bad = 1; continue } \
	          x = a[f] + 0; y = b[f] + 0; \
	          if (f in iscount) { v = (x == y) ? "same" : "FAIL (differs)"; if (x != y) bad = 1; \
	            printf "   %-16s %14s %14s %9s  %s\n", f, a[f], b[f], "", v; continue } \
	          d = x - y; if (d < 0) d = -d; r = (y != 0) ? d/(y < 0 ? -y : y) : (d == 0 ? 0 : 1e9); \
	          v = (r <= 0.02) ? "within 2 %" : "FAIL (over 2 %)"; if (r > 0.02) bad = 1; \
	          printf "   %-16s %14s %14s %8.2f%%  %s\n", f, a[f], b[f], 100*r, v } \
	        for (f in b) if (!(f in a)) { printf "   %-16s %14s %14s %9s  FAIL (missing at the deck step)\n", f, "-", b[f], "-"; bad = 1 } \
	        exit bad }' $$l1 $$l4 || fail=1; \
	  done; \
	done; \
	if [ $$fail -eq 0 ]; then echo "stepcheck: PASS ($(SC_REPORT))"; else echo "stepcheck: FAIL ($(SC_REPORT))"; fi; exit $$fail

# ---- The timed model's table (architecture, "The timed model") ----
# The model bench's block runs at each corner (signoff sim ... model --at blocks_only=1: the
# bench then runs no macro read and prints no access figure, so this mode can never pass the
# model_access_error row), at 1.5 V, the corner's supply and 1.95 V whatever the run's supply
# (--at vdd=1.5 only makes signoff run the bench once a corner, not once for each supply that a
# row names), MODEL_JOBS corners at once, one core each; then model/timing.py writes the table,
# with its guard, from the five table_entries.csv and model/setuphold_figures.csv. signoff's own
# exit is not the test here (in this mode model_access_error has no figure, and the drift row
# compares the old table): each corner's CSV is, and timing.py fails without it.
MODEL_CORNERS = tt ss_cold ff_hot fs_cold sf_hot
MODEL_JOBS ?= 2
MODEL_RUNS = build/model-table

model-table: layout
	@rm -rf $(MODEL_RUNS); mkdir -p $(MODEL_RUNS)
	-@$(MAKE) --no-print-directory -k -j$(MODEL_JOBS) $(addprefix $(MODEL_RUNS)/,$(addsuffix .done,$(MODEL_CORNERS)))
	$(PYTHON) model/timing.py $(MODEL_RUNS) model/bp_rf16x16_timing.svh

$(MODEL_RUNS)/%.done:
	@echo "model-table: block runs at $*"; start=$$(date +%s); \
	$(SIGNOFF) sim $(CONFIG) model --corner $* --at blocks_only=1 --at vdd=1.5 -j 1 --out $(MODEL_RUNS)/$* > $(MODEL_RUNS)/$*.log 2>&1; \
	echo "model-table: $* done in $$(( $$(date +%s) - start )) s"; \
	ls $(MODEL_RUNS)/$*/spec/model/*/table_entries.csv > /dev/null 2>&1 || { echo "model-table: $* gave no table entries, see $(MODEL_RUNS)/$*.log"; exit 1; }; touch $@

# ---- Setup and hold (architecture, "Setup, hold and the model's timing"; design-review finding 16)
# Both decks come from benches/setuphold_deck.py into build/benches/ and are not committed.
# The check (bench and row setuphold_check): each input at the model's setup and hold, from
# model/setuphold_figures.csv, and 0.1 ns beyond. Written to a temporary file first, so that a
# generator that stops leaves no deck and the row fails.
SH_DECKS = build/benches
FIGURES = model/setuphold_figures.csv
setuphold-check-deck:
	@mkdir -p $(SH_DECKS); rm -f $(SH_DECKS)/setuphold_check.sp
	$(PYTHON) benches/setuphold_deck.py check $(FIGURES) $(SH_DECKS)/setuphold_check.sp.tmp
	@mv $(SH_DECKS)/setuphold_check.sp.tmp $(SH_DECKS)/setuphold_check.sp

# The sweep (bench setuphold, no row): each input's offset stepped against CLK over 89 cycles, at
# SWEEP_CORNERS and SWEEP_VDD, SWEEP_JOBS runs at once, one core each; then the figures file:
# each input's worst setup and hold over the runs, rounded up to 0.05 ns, with each run's figures
# and pattern errors in its header. It fails where a run is missing, a figure found no passing
# offset (99) or an early cycle failed. A partial sweep writes elsewhere, e.g.
#   make setuphold-sweep SWEEP_CORNERS=tt SWEEP_VDD=1.5 SWEEP_FIGURES=build/setuphold_figures_tt.csv
SWEEP_CORNERS ?= tt,ss_cold,ff_hot,fs_cold,sf_hot
SWEEP_VDD ?= 1.5,1.95
SWEEP_JOBS ?= 2
SWEEP_FIGURES ?= $(FIGURES)
SWEEP_RUNS = build/setuphold-sweep
setuphold-sweep: layout
	@mkdir -p $(SH_DECKS); rm -f $(SH_DECKS)/setuphold.sp
	$(PYTHON) benches/setuphold_deck.py sweep $(SH_DECKS)/setuphold.sp.tmp
	@mv $(SH_DECKS)/setuphold.sp.tmp $(SH_DECKS)/setuphold.sp
	@echo "setuphold-sweep: $(SIGNOFF) sim $(CONFIG) setuphold --corner $(SWEEP_CORNERS) --at vdd=$(SWEEP_VDD) -j $(SWEEP_JOBS) (log $(SWEEP_RUNS).log)"
	-@$(SIGNOFF) sim $(CONFIG) setuphold --corner $(SWEEP_CORNERS) --at vdd=$(SWEEP_VDD) -j $(SWEEP_JOBS) --out $(SWEEP_RUNS) > $(SWEEP_RUNS).log 2>&1
	$(PYTHON) benches/setuphold_deck.py figures $(SWEEP_RUNS) $(SWEEP_FIGURES) $(SWEEP_CORNERS) $(SWEEP_VDD)

# ---- Vmin (architecture, "Vmin 1.35 V: the cell re-centred for the drooping supply")
# The vmin bench (the row vmin_1v35's, on the extracted column) at VMIN_SWEEP_CORNERS, 200
# samples each, at every supply of VMIN_SWEEP_VDD; then a table of the failing samples and the
# lowest supply with none at it or above. fs_cold and ss_cold are the corners where samples
# failed at 1.35 V. It fails where a supply lacks its 200 samples or none fails.
VMIN_SWEEP_CORNERS ?= fs_cold,ss_cold
VMIN_SWEEP_VDD ?= 1.5,1.475,1.45,1.425,1.4,1.375,1.35,1.325,1.3,1.275,1.25,1.225,1.2
VMIN_SWEEP_JOBS ?= 8
VMIN_RUNS = build/vmin-sweep
vmin-sweep: layout
	@echo "vmin-sweep: $(SIGNOFF) sim $(CONFIG) vmin --corner $(VMIN_SWEEP_CORNERS) --at vdd=... -j $(VMIN_SWEEP_JOBS) (log $(VMIN_RUNS).log)"
	-@$(SIGNOFF) sim $(CONFIG) vmin --corner $(VMIN_SWEEP_CORNERS) --at vdd=$(VMIN_SWEEP_VDD) -j $(VMIN_SWEEP_JOBS) --out $(VMIN_RUNS) > $(VMIN_RUNS).log 2>&1
	$(PYTHON) benches/vmin_sweep.py $(VMIN_RUNS)
