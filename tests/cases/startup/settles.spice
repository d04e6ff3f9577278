* Settles through a 1 us time constant once the supply passes 1.1 V
.param code_at_target=40.3 tau=1u drift=0 bump=0 threshold=1.1 slope=0 curve=0 hot_scale=1
