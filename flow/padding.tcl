# Keep a site free on each side of the tie cell before every legalisation.
# Abutted to some cells, conb_1 breaks the npc.2 spacing rule in the GDS,
# which the router's own DRC never sees.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
