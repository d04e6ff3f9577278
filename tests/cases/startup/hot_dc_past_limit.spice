* Hot DC point at 0.49 of the search's current
.param code_at_target=40.3 tau=1u drift=0 bump=0 threshold=1.1 slope=0 curve=0 hot_scale=0.49
