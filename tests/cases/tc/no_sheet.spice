* No sheet resistance of res_xhigh_po, as without the kit's parameters
.param code_at_target=40.3 tau=1u drift=0 bump=0 threshold=1.1 hot_scale=1 slope=2e-3 curve=0
