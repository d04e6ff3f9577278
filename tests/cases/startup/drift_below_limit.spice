* Ends 2.1 % below its DC point
.param code_at_target=40.3 tau=1u drift=-0.021 bump=0 threshold=1.1 slope=0 curve=0 hot_scale=1
