* a library section that defines dual as 1 kohm, read like the kit's model library
.lib tt
.subckt dual a b
r1 a b 1k
.ends dual
.endl tt
