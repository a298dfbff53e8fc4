* a pad-like cell for planning with operating points: the ratioed level shifter of op_cells sets Y from the
* 1.8 V input A, which the switch level can't decide, and Y and E gate a pull-down stack on the pin P
.subckt op_pad A E P VPWR VCC VGND
XI1 AN A VCC VCC sky130_fd_pr__pfet_01v8 w=1 l=0.15
XI2 AN A VGND VGND sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XN1 X A VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.8 l=0.5
XN2 Y AN VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.8 l=0.5
XP1 X Y VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
XP2 Y X VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
XD1 P Y S VGND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5
XD2 S E VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5
.ends
