* 100 fF at the pin, and 100 fF more behind 100 kohm (10 ns), so a short settle window is not enough
.subckt slow_rc A VGND VNB VPB VPWR
c1 A VGND 100f
r1 A inner 100k
c2 inner VGND 100f
.ends
