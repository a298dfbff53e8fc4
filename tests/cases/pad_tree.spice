* two levels under pad_top, a kit device in the middle, and a subcircuit that nothing calls
.SUBCKT pad_leaf A Y VGND
R1 A Y 1k
.ENDS pad_leaf

.subckt pad_middle IN OUT VGND VPWR
Xleaf1 IN mid VGND pad_leaf
Xleaf2 mid OUT VGND pad_leaf
XN1 OUT IN VGND VGND sky130_fd_pr__nfet_g5v0d10v5 m=1 w=3.0
+ l=0.5 mult=1
.ends pad_middle

.SUBCKT pad_spare A
R1 A 0 1k
.ENDS pad_spare

.SUBCKT pad_top PAD OUT VGND
+ VPWR
Xmiddle PAD OUT VGND VPWR pad_middle
XLEAF PAD OUT VGND PAD_LEAF
.ENDS pad_top
