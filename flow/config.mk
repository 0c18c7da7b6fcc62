# The March C- controller bp_bist alone through the kit's stock OpenROAD flow (ORFS,
# $FLOW_HOME), sky130hd. Read by $FLOW_HOME/Makefile as DESIGN_CONFIG; flow/bist_flow.sh
# (make bist-flow) runs it with WORK_HOME in build/flow, so nothing is written in $FLOW_HOME.
# Each setting says what it is for.

# The project's root, from this file's place (flow/config.mk).
BIST_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export DESIGN_NAME     = bp_bist
export DESIGN_NICKNAME = bp_bist
export PLATFORM        = sky130hd

# The controller's SystemVerilog, read by Yosys's built-in slang frontend (read_slang), which
# takes the SystemVerilog that the plain Verilog reader refuses (always_ff, logic, int loops).
# BIST_RTL may name another file for a trial; the flow's default is the project's own RTL.
BIST_RTL ?= $(BIST_ROOT)/rtl/bp_bist.sv
export VERILOG_FILES      = $(BIST_RTL)
export SYNTH_HDL_FRONTEND = slang

# The hand-written constraints. ORFS unsets SDC_FILE after the first steps, so the hook
# after the clock tree (flow/post_cts.tcl) finds it as BIST_SDC. BIST_BUDGET is the Tcl form
# of flow/io_budget.py, written by flow/bist_flow.sh into build/flow at run time.
export SDC_FILE    = $(BIST_ROOT)/flow/bp_bist.sdc
export BIST_SDC    = $(BIST_ROOT)/flow/bp_bist.sdc
export BIST_BUDGET ?= $(BIST_ROOT)/build/flow/io_budget.tcl
# ABC's target period in ps. ORFS reads it from the SDC's text with a pattern that does not
# see a period held in a Tcl variable, so it is given here: the specification's 50 MHz.
export ABC_CLOCK_PERIOD_IN_PS = 20000

# Two timing corners, so that every repair (placement, after the tree, after global routing)
# sees both: the slow one for setup, the fast one for hold. The kit has no view at the
# macro's 1.5 V: ss_n40C_1v40 is the slowest view at or beyond the low ends of the supply
# (1.5 V) and of the temperature (0 C); at 1.4 V cold is slower than hot (a flop, inverter,
# NAND and buffer: 1.80 ns at -40 C against 1.35 ns at 100 C). ff_n40C_1v95 is the fastest
# at the top of the supply (1.95 V), so it bounds hold.
SKY130HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v40.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Hold is repaired to 0.1 ns over the bound: the flow repairs on estimated parasitics
# (placement, global routing), and the routed wires may move a hold path by some tens of ps.
export HOLD_SLACK_MARGIN = 0.1

# Port budgets count from the registers' mean clock arrival, which exists only once the tree
# is built: the flow's own repair after the tree is skipped, and flow/post_cts.tcl sources the
# SDC again with the tree built, then repairs and legalises.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(BIST_ROOT)/flow/post_cts.tcl

# The tie cell conb_1 beside some cells breaks the kit's npc.2 rule: it gets one site of
# padding each side before each legalisation (detailed placement, and the one in global
# routing's repair); flow/post_cts.tcl sets it for the one after the tree.
export PRE_DETAIL_PLACE_TCL = $(BIST_ROOT)/flow/pad_conb.tcl
export PRE_GLOBAL_ROUTE_TCL = $(BIST_ROOT)/flow/pad_conb.tcl

# A few hundred cells in a square core, 35 % of it cells, spread to a density of 0.50: room
# for hold buffers, and a detailed route that ends in a few passes. At the stock 40 % and 0.60
# one met3 spacing error held out for passes of "stubborn tiles" on a trial controller
# (5.7 minutes of routing on one thread, against 1.4 at 35 % and 0.50).
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.50

# At most 2 threads on this shared machine.
export NUM_CORES = 2
