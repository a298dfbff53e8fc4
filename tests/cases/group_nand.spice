* a nand of S1 and S2 gates the pull-down of the nand of A and g
.subckt group_nand A S1 S2 Y VPWR VGND
*.PININFO A:I S1:I S2:I Y:O VPWR:I VGND:I
XSP1 g S1 VPWR VPWR sky130_fd_pr__pfet_01v8 w=1 l=0.15
XSP2 g S2 VPWR VPWR sky130_fd_pr__pfet_01v8 w=1 l=0.15
XSN1 g S1 smid VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XSN2 smid S2 VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XYP1 Y A VPWR VPWR sky130_fd_pr__pfet_01v8 w=1 l=0.15
XYP2 Y g VPWR VPWR sky130_fd_pr__pfet_01v8 w=1 l=0.15
XYN1 Y A ymid VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XYN2 ymid g VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
