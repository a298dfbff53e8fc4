.subckt graph_esd_input PAD PAD_A_ESD_H EN Y VPWR VGND
*.PININFO PAD:B PAD_A_ESD_H:B EN:I Y:O VPWR:I VGND:I
R1 PAD PAD_A_ESD_H 250
R2 PAD in_h 250
XD in_h EN VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP Y in_h VPWR VPWR sky130_fd_pr__pfet_01v8 w=1 l=0.15
XN Y in_h VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
