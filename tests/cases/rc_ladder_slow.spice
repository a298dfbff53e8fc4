* 100 fF at the pin and 150 fF behind 20 kohm (3 ns, well past the charge bench's ramp)
.subckt rc_ladder_slow A VGND VNB VPB VPWR
c1 A VGND 100f
r1 A inner 20k
c2 inner VGND 150f
.ends
