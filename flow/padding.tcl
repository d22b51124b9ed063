# Keep a free site on each side of the tie cell. Its poly contact layer next to some
# neighbours breaks npc.2 in the GDS, which the router's own DRC does not see.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
