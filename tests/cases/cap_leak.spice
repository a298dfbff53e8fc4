* 100 fF at the pin beside a 20 Mohm leak to ground, a static current and no tail
.subckt cap_leak A VGND VNB VPB VPWR
c1 A VGND 100f
r1 A VGND 20meg
.ends
