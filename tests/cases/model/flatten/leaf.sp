* leaf cell, provided by the netlist
.subckt leaf a b
R1 a b 1k
.ends leaf
