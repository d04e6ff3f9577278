* 10 uA below code 0
.param code_at_target=-5 tau=1u drift=0 bump=0 threshold=1.1 slope=0 curve=0 hot_scale=1
