* Leaves the 1 % band downwards at 30 us
.param code_at_target=40.3 tau=1u drift=0 bump=-0.011 threshold=1.1 slope=0 curve=0 hot_scale=1
