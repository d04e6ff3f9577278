* Holds its DC point but falls to zero in the transient
.param code_at_target=40.3 tau=1u drift=-1 bump=0 threshold=1.1 slope=0 curve=0 hot_scale=1
