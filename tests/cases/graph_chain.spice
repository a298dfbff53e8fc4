.subckt graph_inv A Y VPWR VGND
XP Y A VPWR VPWR sky130_fd_pr__pfet_01v8 w=1 l=0.15
XN Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends

.subckt graph_buf A Y VPWR VGND
X1 A mid VPWR VGND graph_inv
X2 mid Y VPWR VGND graph_inv
.ends

.subckt graph_chain A Y VPWR VGND
*.PININFO A:I Y:O VPWR:I VGND:I
Xfirst A n1 VPWR VGND graph_inv
Xpair n1 Y VPWR VGND
+ graph_buf
.ends
