.subckt graph_tgate A B EN VPWR VGND
*.PININFO A:B B:B EN:I VPWR:I VGND:I
XP en_n EN VPWR VPWR sky130_fd_pr__pfet_01v8 w=1 l=0.15
XN en_n EN VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPASSN A EN B VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPASSP A en_n B VPWR sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends
