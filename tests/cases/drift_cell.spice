.subckt osc_core a b
r1 a b 2k
.ends osc_core
