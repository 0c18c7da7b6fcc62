#!/usr/bin/env bash
# The March C- controller's OpenROAD flow (architecture, The self-test): rtl/bp_bist.sv alone
# through the kit's stock flow (ORFS at $FLOW_HOME, sky130hd; settings in flow/config.mk,
# constraints in flow/bp_bist.sdc), routed, then timed by OpenSTA on the final database with
# one corner loaded at a time (flow/report.tcl). Bench bist_flow (make -s bist-flow). Prints
#   setup_slack_ns = S    worst setup slack over the slow and fast corners, 5 % derate
#   hold_slack_ns = H     worst hold slack over both
#   violations = N        detailed-route DRC violations plus antenna violations
# with each corner's slacks, the cell count and the wall time beside them. It exits 1 when a
# step fails or a file, report or line it reads is missing or unparsed; it prints no figure then.
#
#   BIST_RTL=FILE flow/bist_flow.sh   runs the flow on another file (make bist-flow BIST_RTL=FILE)
# Everything goes to build/flow (ORFS's WORK_HOME), emptied first; its log is build/flow/flow.log.
set -uo pipefail
cd "$(dirname "$0")/.." || exit 1
ROOT=$PWD
WORK=$ROOT/build/flow
RTL=${BIST_RTL:-$ROOT/rtl/bp_bist.sv}
LIBDIR=${PDK_ROOT:-}/sky130A/libs.ref/sky130_fd_sc_hd/lib
# The corners of flow/config.mk, each with its Liberty view, timed one at a time.
CORNERS="slow fast"
LIB_slow=$LIBDIR/sky130_fd_sc_hd__ss_n40C_1v40.lib
LIB_fast=$LIBDIR/sky130_fd_sc_hd__ff_n40C_1v95.lib

fail() { echo "bist_flow: $*"; exit 1; }
# A number from the last line of FILE that matches the extended regex's group 1, or nothing.
last_num() { sed -nE "s/$2/\1/p" "$1" 2>/dev/null | tail -1; }
is_int() { [[ $1 =~ ^[0-9]+$ ]]; }
is_num() { [[ $1 =~ ^-?[0-9]+(\.[0-9]+)?$ ]]; }

[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "no stock flow: \$FLOW_HOME/Makefile is missing"
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
for c in $CORNERS; do lib=LIB_$c; [ -s "${!lib}" ] || fail "no Liberty view for $c: ${!lib}"; done
[ -s "$RTL" ] || fail "no RTL: $RTL is missing or empty"
RTL=$(cd "$(dirname "$RTL")" && pwd)/$(basename "$RTL")

rm -rf "$WORK" && mkdir -p "$WORK/sta" || fail "cannot make $WORK"
# The macro-facing budgets from the sign-off rows, for the SDC (never committed).
python3 flow/io_budget.py tcl "$WORK/io_budget.tcl" > "$WORK/io_budget.log" 2>&1 \
  || { cat "$WORK/io_budget.log"; fail "flow/io_budget.py failed"; }

LOGS=$WORK/logs/sky130hd/bp_bist/base
RESULTS=$WORK/results/sky130hd/bp_bist/base
REPORTS=$WORK/reports/sky130hd/bp_bist/base

# The stock flow from synthesis to its final report (6_final.odb and its extracted
# 6_final.spef), run from build/flow so that files a step writes in its folder land there.
# The GDS (KLayout's merge) is left out: no figure reads it.
start=$(date +%s.%N)
( cd "$WORK" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$ROOT/flow/config.mk" \
    WORK_HOME="$WORK" BIST_RTL="$RTL" BIST_BUDGET="$WORK/io_budget.tcl" \
    "$LOGS/6_report.log" ) > "$WORK/flow.log" 2>&1
rc=$?
flow_s=$(echo "$(date +%s.%N) - $start" | bc)
if [ $rc -ne 0 ]; then tail -40 "$WORK/flow.log"; fail "the stock flow stopped (exit $rc) after $(printf %.0f "$flow_s") s; see $WORK/flow.log"; fi

# Route DRC: the detailed router's last count in its log, and the violations listed in its
# final report (empty when there are none); the two must agree.
route_log=$LOGS/5_2_route.log
drc_rpt=$REPORTS/5_route_drc.rpt
[ -f "$route_log" ] || fail "no detailed-route log $route_log"
[ -f "$drc_rpt" ] || fail "no detailed-route DRC report $drc_rpt"
drc_log=$(last_num "$route_log" '.*DRT-0199\][[:space:]]+Number of violations = ([0-9]+)\..*')
is_int "$drc_log" || fail "no 'Number of violations' line in $route_log"
drc=$(grep -c '^[[:space:]]*violation type:' "$drc_rpt")
[ "$drc" -eq "$drc_log" ] || fail "route DRC: $drc_rpt lists $drc, $route_log says $drc_log"

# Antennas: the flow's check_antennas after detailed routing writes drt_antennas.log and
# prints its counts last in the route log (net violations are the count; pins beside them).
ant_rpt=$REPORTS/drt_antennas.log
[ -f "$ant_rpt" ] || fail "no antenna report $ant_rpt"
ant_nets=$(last_num "$route_log" '.*ANT-0002\] Found ([0-9]+) net violations\..*')
ant_pins=$(last_num "$route_log" '.*ANT-0001\] Found ([0-9]+) pin violations\..*')
is_int "$ant_nets" && is_int "$ant_pins" || fail "no antenna counts (ANT-0001, ANT-0002) in $route_log"
if [ "$ant_nets" -eq 0 ] && [ -s "$ant_rpt" ]; then fail "antenna: $route_log says 0 net violations, $ant_rpt lists some"; fi
if [ "$ant_nets" -gt 0 ] && [ ! -s "$ant_rpt" ]; then fail "antenna: $route_log says $ant_nets net violations, $ant_rpt is empty"; fi

# Cells: Yosys's count after synthesis, and the placed cells of the final report less the
# fill and tap cells (so with the buffers that the flow added).
synth_cells=$(last_num "$REPORTS/synth_stat.txt" '^[[:space:]]+([0-9]+)[[:space:]]+[0-9.E+]+[[:space:]]+cells$')
is_int "$synth_cells" || fail "no cell count in $REPORTS/synth_stat.txt"
cell_total=$(last_num "$LOGS/6_report.log" '^[[:space:]]+Total[[:space:]]+([0-9]+)[[:space:]]+[0-9.]+$')
cell_fill=$(last_num "$LOGS/6_report.log" '^[[:space:]]+Fill cell[[:space:]]+([0-9]+)[[:space:]]+[0-9.]+$')
cell_tap=$(last_num "$LOGS/6_report.log" '^[[:space:]]+Tap cell[[:space:]]+([0-9]+)[[:space:]]+[0-9.]+$')
is_int "$cell_total" && is_int "${cell_fill:-0}" && is_int "$cell_tap" || fail "no cell type report in $LOGS/6_report.log"
placed=$((cell_total - ${cell_fill:-0} - cell_tap))

# Timing: one openroad session a corner, that corner's Liberty alone.
start=$(date +%s.%N)
worst_setup=""; worst_hold=""; lines=""
for c in $CORNERS; do
  lib=LIB_$c
  BIST_RESULTS=$RESULTS BIST_LIB=${!lib} BIST_CORNER=$c BIST_SDC=$ROOT/flow/bp_bist.sdc \
    BIST_BUDGET=$WORK/io_budget.tcl BIST_REPORTS=$WORK/sta \
    openroad -no_init -no_splash -threads 2 -exit "$ROOT/flow/report.tcl" > "$WORK/sta/$c.log" 2>&1
  rc=$?
  line=$(grep '^bist_report: ' "$WORK/sta/$c.log" | tail -1)
  if [ $rc -ne 0 ] || [ -z "$line" ]; then tail -20 "$WORK/sta/$c.log"; fail "the $c report failed (exit $rc); see $WORK/sta/$c.log"; fi
  read -r _ corner _ s _ h _ slew _ cap <<< "$line"
  [ "$corner" = "$c" ] && is_num "$s" && is_num "$h" && is_int "$slew" && is_int "$cap" \
    || fail "unparsed report line for $c: $line"
  lines+="setup_slack_${c}_ns = $s"$'\n'"hold_slack_${c}_ns = $h"$'\n'
  lines+="slew_violations_${c} = $slew"$'\n'"cap_violations_${c} = $cap"$'\n'
  if [ -z "$worst_setup" ] || (( $(echo "$s < $worst_setup" | bc) )); then worst_setup=$s; fi
  if [ -z "$worst_hold" ] || (( $(echo "$h < $worst_hold" | bc) )); then worst_hold=$h; fi
done
sta_s=$(echo "$(date +%s.%N) - $start" | bc)

printf "bist_flow: %s through the stock flow in %.1f s, timed at %s in %.1f s (build/flow)\n" "$RTL" "$flow_s" "${CORNERS// / and }" "$sta_s"
printf "%s" "$lines"
echo "route_drc_violations = $drc"
echo "antenna_net_violations = $ant_nets"
echo "antenna_pin_violations = $ant_pins"
echo "cells_synth = $synth_cells"
echo "cells_placed = $placed"
echo "flow_wall_s = $(printf %.1f "$flow_s")"
echo "setup_slack_ns = $worst_setup"
echo "hold_slack_ns = $worst_hold"
echo "violations = $((drc + ant_nets))"
