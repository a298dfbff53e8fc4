* 100 fF at the pin, and 20 fF to a node that a switch pulls from VPWR to ground once the pin
* passes 60% of 1.8 V rising, and lets go once it falls below 40%, so the Miller charge of
* 2 x 20 fF arrives after the 50% crossing on both edges; 100 ohm keeps the node still while off
.subckt schmitt_miller A VGND VNB VPB VPWR
c1 A VGND 100f
cm A out 20f
rpull VPWR out 100
s1 out VGND A VGND schmitt
.model schmitt sw vt=0.9 vh=0.18 ron=1 roff=1e12
.ends
