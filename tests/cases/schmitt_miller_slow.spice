* 100 fF at the pin, and 20 fF to a node that a switch pulls from VPWR to ground once the pin
* passes 60% of 1.8 V rising, and lets go once it falls below 40%; the node hangs on 10 kohm, so
* it follows the pin through the 20 fF on a fast ramp (200 ps) but not on a slow one
.subckt schmitt_miller_slow A VGND VNB VPB VPWR
c1 A VGND 100f
cm A out 20f
rpull VPWR out 10k
s1 out VGND A VGND schmitt
.model schmitt sw vt=0.9 vh=0.18 ron=1 roff=1e12
.ends
