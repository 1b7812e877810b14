# tie cell padding
# A conb_1 next to some cells breaks the kit's npc.2 rule, so it gets one site of room on either
# side in every legalisation of the flow.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
