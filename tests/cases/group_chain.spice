* three stages from A, the last a nand whose other input S sits two stages past A
.subckt group_chain A S Y VPWR VGND
*.PININFO A:I S:I Y:O VPWR:I VGND:I
XP1 n1 A VPWR VPWR sky130_fd_pr__pfet_01v8 w=1 l=0.15
XN1 n1 A VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP2 n2 n1 VPWR VPWR sky130_fd_pr__pfet_01v8 w=1 l=0.15
XN2 n2 n1 VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP3 Y n2 VPWR VPWR sky130_fd_pr__pfet_01v8 w=1 l=0.15
XP4 Y S VPWR VPWR sky130_fd_pr__pfet_01v8 w=1 l=0.15
XN3 Y n2 nmid VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN4 nmid S VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
