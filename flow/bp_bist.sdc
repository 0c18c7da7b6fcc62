# Constraints of the March C- controller bp_bist (architecture, The self-test), hand-written.
# Times in ns, loads in pF. The macro-facing budgets are the Tcl form of flow/io_budget.py,
# which flow/bist_flow.sh writes into build/flow before the flow runs (BIST_BUDGET): each
# output that drives a macro input must settle by PERIOD less that input's setup and change
# no earlier than its hold; the macro's Q is valid from the read access and holds until the
# Q hold time (the sign-off rows setup_*, hold_*, read_access and q_hold_time).
source $::env(BIST_BUDGET)
# at_mean_arrival: port delays counted from the registers' mean clock arrival once the tree
# is built (::clock_tree_built, set after the tree by flow/post_cts.tcl and by the report),
# from the clock port before it ('signoff help timing').
source /opt/signoff/sdc.tcl

current_design bp_bist

# The specification's 50 MHz on the one clock.
create_clock -name clk -period $bud_period [get_ports clk]
if { [info exists ::clock_tree_built] && $::clock_tree_built } {
  set_propagated_clock [all_clocks]
}
# The chip's clock tree reaches the macro's CLK pin and this block's clk port apart by up to
# 0.1 ns for setup; for hold, 0.05 ns (both edges come from one tree branch nearby).
set_clock_uncertainty -setup 0.1 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
# clk arrives with the chip tree's slew at a leaf: 0.15 ns.
set_input_transition 0.15 [get_ports clk]

set mem_out [get_ports {mem_we mem_wa[*] mem_d[*] mem_re mem_ra[*]}]
set status_out [get_ports {busy done fail fail_addr[*] fail_bit[*] fail_elem[*] fail_bg[*]}]

# Loads (before the delays; see 'signoff help timing'). Each macro-facing output drives one
# macro input, a register or latch D pin of about 2 fF (dfxtp, dfxbp, dlxtp in bp_ctrl and
# bp_dio), and up to some 100 um of wire to the macro (about 0.15 fF/um): 20 fF at most; the
# pin alone, with the blocks abutted, 2 fF at least, the load that makes the fastest edge.
set_load -max 0.020 $mem_out
set_load -min 0.002 $mem_out
# The status pins go to the chip's logic (a status register a few cells away): 10 fF.
set_load 0.010 $status_out

# Drivers. mem_q comes from the macro's Q buffer, an inv_4 (bp_dio), over the same wire.
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_4 -pin Y [get_ports {mem_q[*]}]
# rst and start come from the chip's logic through an ordinary gate: 0.3 ns edges.
set_input_transition 0.3 [get_ports {rst start}]

set outside [at_mean_arrival clk]

# Macro-facing outputs: -max is the macro input's setup (PERIOD less the latest output time),
# -min is minus its hold (the output may not change before hold after CLK).
foreach pin {we wa d re ra} {
  if { $pin in {we re} } { set ports [get_ports mem_$pin] } else { set ports [get_ports mem_$pin\[*\]] }
  set_output_delay {*}$outside -max [expr {$bud_period - [set bud_out_max_$pin]}] $ports
  set_output_delay {*}$outside -min [expr {-[set bud_out_min_$pin]}] $ports
}

# The macro's Q: valid from the read access after CLK, held until the Q hold time.
set_input_delay {*}$outside -max $bud_q_max [get_ports {mem_q[*]}]
set_input_delay {*}$outside -min $bud_q_min [get_ports {mem_q[*]}]

# Loose budgets where no macro figure binds. The status pins are read by the chip's logic at
# the next edge: half a period for its path beyond the pin; -min 0, the chip's register
# holding for no time. rst and start come from the chip's registers on clk: up to half a
# period after the clock; -min 0, no credit for the sender's clock to Q.
set_output_delay {*}$outside -max [expr {$bud_period / 2.0}] $status_out
set_output_delay {*}$outside -min 0.0 $status_out
set_input_delay {*}$outside -max [expr {$bud_period / 2.0}] [get_ports {rst start}]
set_input_delay {*}$outside -min 0.0 [get_ports {rst start}]

# 5 % derate on cell and net delays: late paths 5 % slower, early ones 5 % faster.
set_timing_derate -early 0.95
set_timing_derate -late 1.05
