# ===========================================================================
# padding.tcl    one site of padding beside every tie cell
# ===========================================================================

# conb_1 next to some cells breaks npc.2, and the padding is not kept in
# the database, so every step that legalises sets it again.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
