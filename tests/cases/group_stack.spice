* a stack of three nfets of W/L 2, all gated by A, pulls Y down against an always-on pfet of W/L 2
.subckt group_stack_3 A Y VPWR VGND
*.PININFO A:I Y:O VPWR:I VGND:I
XP Y VGND VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.3 l=0.15
XN1 Y A n1 VGND sky130_fd_pr__nfet_01v8 w=0.3 l=0.15
XN2 n1 A n2 VGND sky130_fd_pr__nfet_01v8 w=0.3 l=0.15
XN3 n2 A VGND VGND sky130_fd_pr__nfet_01v8 w=0.3 l=0.15
.ends

* one nfet of the same size against the same pfet
.subckt group_stack_1 A Y VPWR VGND
*.PININFO A:I Y:O VPWR:I VGND:I
XP Y VGND VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.3 l=0.15
XN1 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.3 l=0.15
.ends
