# conb_1 placement padding

# Keep a site free on each side of every tie cell, because conb_1 beside some cells breaks the npc.2 spacing rule.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
