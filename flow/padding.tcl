# A tie cell that abuts some neighbours breaks npc.2 in the kit's deck, which the router
# does not check, so every legalisation keeps a site clear on each side of it.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
