# After the clock tree (POST_CTS_TCL, flow/config.mk): the SDC again with the tree built, so
# that the port budgets count from the registers' mean clock arrival (the macro's CLK pin is
# taken to see the clock when the controller's registers do), then the timing repair that
# the flow skipped (SKIP_CTS_REPAIR_TIMING = 1) at both corners, and legalisation.
set ::clock_tree_built 1
source $::env(BIST_SDC)
source [file join [file dirname [info script]] pad_conb.tcl]
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
estimate_parasitics -placement
