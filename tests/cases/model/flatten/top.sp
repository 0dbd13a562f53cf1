* top level, inlined
.include leaf.sp
.subckt top a b
Xleaf a b leaf
.ends top
