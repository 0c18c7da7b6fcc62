# Sign-off timing of the routed controller at one corner (openroad, run by flow/bist_flow.sh
# once a corner): the final database, the flow's extracted parasitics (6_final.spef, OpenRCX),
# one Liberty view loaded alone, the SDC with the tree built (propagated clock, port budgets
# from the registers' mean clock arrival) and its 5 % derate. It prints
#   bist_report: CORNER setup_slack_ns S hold_slack_ns H
# and exits 1 when a file is missing, an endpoint is unconstrained or unclocked, or a slack
# is not a finite number.
foreach var {BIST_RESULTS BIST_LIB BIST_CORNER BIST_SDC BIST_BUDGET BIST_REPORTS} {
  if { ![info exists ::env($var)] } {
    puts "bist_report: $var is not set"
    exit 1
  }
}
set res $::env(BIST_RESULTS)
set corner $::env(BIST_CORNER)
set rep $::env(BIST_REPORTS)
foreach f [list $::env(BIST_LIB) $res/6_final.odb $res/6_final.spef $::env(BIST_SDC) $::env(BIST_BUDGET)] {
  if { ![file exists $f] } {
    puts "bist_report: $corner: $f is missing"
    exit 1
  }
}

read_liberty $::env(BIST_LIB)
read_db $res/6_final.odb
read_spef $res/6_final.spef
set ::clock_tree_built 1
source $::env(BIST_SDC)
# The SDC's loads came after the first read of the parasitics: read them again.
read_spef $res/6_final.spef

# Every endpoint constrained and clocked: any warning of check_setup ends the report.
sta::redirect_string_begin
check_setup -verbose
set setup_check [sta::redirect_string_end]
if { [string trim $setup_check] ne "" } {
  puts "bist_report: $corner: check_setup is not clean:"
  puts $setup_check
  exit 1
}

report_checks -path_delay max -group_path_count 5 -fields {slew cap input_pins} \
  -digits 4 > $rep/sta_${corner}_setup.rpt
report_checks -path_delay min -group_path_count 5 -fields {slew cap input_pins} \
  -digits 4 > $rep/sta_${corner}_hold.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators > $rep/sta_${corner}_electrical.rpt

set setup [worst_slack -max]
set hold [worst_slack -min]
foreach s [list $setup $hold] {
  if { ![string is double -strict $s] || abs($s) > 1e6 } {
    puts "bist_report: $corner: no finite slack ($setup, $hold)"
    exit 1
  }
}
puts "bist_report: $corner setup_slack_ns [format %.4f $setup] hold_slack_ns [format %.4f $hold]\
 slew_violations [sta::max_slew_violation_count] cap_violations [sta::max_capacitance_violation_count]"
