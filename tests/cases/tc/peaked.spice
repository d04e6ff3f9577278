* OUT0 peaks at 27 C and falls unequally either side
.param code_at_target=40.3 tau=1u drift=0 bump=0 threshold=1.1 hot_scale=1 slope=0 curve=-2e-5 sw_sky130_fd_pr__res_xhigh_po_rs=2000
