* Settles just before 20 us
.param code_at_target=40.3 tau=2.3090u drift=0 bump=0 threshold=1.1 slope=0 curve=0 hot_scale=1
