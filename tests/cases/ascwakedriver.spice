* stand-in macro
.subckt ascwakedriver a b
xleaf a b ascwd_leaf
.ends ascwakedriver
