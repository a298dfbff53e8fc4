* 100 fF at the pin and 150 fF behind 250 ohm (37.5 ps, inside the charge bench's ramp)
.subckt rc_ladder A VGND VNB VPB VPWR
c1 A VGND 100f
r1 A inner 250
c2 inner VGND 150f
.ends
