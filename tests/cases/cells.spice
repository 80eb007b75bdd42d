* stand-in leaf cells
.subckt ascwd_leaf a b
rleaf a b 1k
.ends ascwd_leaf
