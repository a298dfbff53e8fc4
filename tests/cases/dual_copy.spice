* a copy of dual at 2 kohm
.subckt dual a b
r1 a b 2k
.ends dual
