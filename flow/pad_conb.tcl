# One site of padding each side of every tie cell (sky130_fd_sc_hd__conb_1), for the
# legalisation that follows in this step: conb_1 beside some cells breaks the kit's npc.2
# rule. Sourced before detailed placement and global routing (flow/config.mk) and after the
# tree (flow/post_cts.tcl); the padding lives in the session, not in the database.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
