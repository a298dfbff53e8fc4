* 100 fF at the pin, 50 fF behind 20 kohm (1 ns) and 20 fF behind 50 Mohm (1 us)
.subckt two_tails A VGND VNB VPB VPWR
c1 A VGND 100f
r1 A fast 20k
c2 fast VGND 50f
r2 A slow 50meg
c3 slow VGND 20f
.ends
