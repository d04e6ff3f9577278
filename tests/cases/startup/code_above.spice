* 10 uA a third of a code below code 41
.param code_at_target=40.7 tau=1u drift=0 bump=0 threshold=1.1 slope=0 curve=0 hot_scale=1
