* two inverters driving one node, and a load that only adds a weak 1
.subckt switch_fight A B C Y VPWR VGND
*.PININFO A:I B:I C:I Y:O VPWR:I VGND:I
XPA Y A VPWR VPWR sky130_fd_pr__pfet_01v8 w=1 l=0.15
XNA Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPB Y B VPWR VPWR sky130_fd_pr__pfet_01v8 w=1 l=0.15
XNB Y B VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNC VPWR C Y VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends

* pull-ups that pass a 1 through an nfet against plain nfet pull-downs
.subckt switch_ratio A Y VPWR VGND
*.PININFO A:I Y:O VPWR:I VGND:I
XLOAD VPWR VPWR mid VGND sky130_fd_pr__nfet_01v8 w=0.42 l=1
XPASS Y VGND mid VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=1
XN Y A VGND VGND sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends

* the mirror image, a 0 passed through a pfet against a plain pfet pull-up
.subckt switch_ratio_mirror A Y VPWR VGND
*.PININFO A:I Y:O VPWR:I VGND:I
XLOAD VGND VGND mid VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=1
XPASS Y VPWR mid VGND sky130_fd_pr__nfet_01v8 w=0.42 l=1
XP Y A VPWR VPWR sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends

* pseudo-nmos inverter, the pull-up is weak only by its size
.subckt switch_pseudo A Y VPWR VGND
*.PININFO A:I Y:O VPWR:I VGND:I
XP Y VGND VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=1
XN Y A VGND VGND sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends

* nmos nor gates, z of a and s1, w of a and s2; u only adds a second load to z
.subckt switch_nor A S1 S2 U Z W VPWR VGND
*.PININFO A:I S1:I S2:I U:I Z:O W:O VPWR:I VGND:I
XLZ VPWR VPWR Z VGND sky130_fd_pr__nfet_01v8 w=0.42 l=1
XUZ VPWR U Z VGND sky130_fd_pr__nfet_01v8 w=0.42 l=1
XAZ Z A VGND VGND sky130_fd_pr__nfet_01v8 w=1 l=0.15
XSZ Z S1 VGND VGND sky130_fd_pr__nfet_01v8 w=1 l=0.15
XLW VPWR VPWR W VGND sky130_fd_pr__nfet_01v8 w=0.42 l=1
XAW W A VGND VGND sky130_fd_pr__nfet_01v8 w=1 l=0.15
XSW W S2 VGND VGND sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends

.subckt switch_inv A Y VPWR VGND
XP Y A VPWR VPWR sky130_fd_pr__pfet_01v8 w=1 l=0.15
XN Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends

* the same three stages as graph_chain, listed last stage first
.subckt switch_chain_reversed A Y VPWR VGND
*.PININFO A:I Y:O VPWR:I VGND:I
X3 n2 Y VPWR VGND switch_inv
X2 n1 n2 VPWR VGND switch_inv
X1 A n1 VPWR VGND switch_inv
.ends

* ring of three inverters with an input that only loads the first node
.subckt switch_ring A VPWR VGND
*.PININFO A:I VPWR:I VGND:I
X1 r1 r2 VPWR VGND switch_inv
X2 r2 r3 VPWR VGND switch_inv
X3 r3 r1 VPWR VGND switch_inv
XL r1 A r1 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
