* Still rising at 60 us, with a 100 us time constant
.param code_at_target=40.3 tau=100u drift=0 bump=0 threshold=1.1 slope=0 curve=0 hot_scale=1
