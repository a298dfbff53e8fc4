* one ESD nfet of the kit at the width of the xres4v2 clamp, 5.4 um, below its model's bin
.subckt esd_clamp IN GATE VGND
XI1 IN GATE VGND VGND sky130_fd_pr__esd_nfet_g5v0d10v5 m=1 w=5.4 l=0.6 mult=1
+ sa=0.0 sb=0.0 sd=0.0 topography=normal area=0.048 perim=0.94
.ends esd_clamp
