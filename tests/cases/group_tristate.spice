.subckt group_tristate A EN Y VPWR VGND
*.PININFO A:I EN:I Y:O VPWR:I VGND:I
XEP en_n EN VPWR VPWR sky130_fd_pr__pfet_01v8 w=1 l=0.15
XEN en_n EN VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP1 pmid A VPWR VPWR sky130_fd_pr__pfet_01v8 w=1 l=0.15
XP2 Y en_n pmid VPWR sky130_fd_pr__pfet_01v8 w=1 l=0.15
XN2 Y EN nmid VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN1 nmid A VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
