* OUT0 rises by 0.2 % a kelvin
.param code_at_target=40.3 tau=1u drift=0 bump=0 threshold=1.1 hot_scale=1 slope=2e-3 curve=0 sw_sky130_fd_pr__res_xhigh_po_rs=2000
