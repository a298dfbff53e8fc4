* D reaches the latch only while HOLD is high; the nand of A and qn sees what it holds
.subckt group_latch A D HOLD Y VPWR VGND
*.PININFO A:I D:I HOLD:I Y:O VPWR:I VGND:I

* hold inverter
XHP hold_n HOLD VPWR VPWR sky130_fd_pr__pfet_01v8 w=1 l=0.15
XHN hold_n HOLD VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15

* pass gate
XTN D HOLD q VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XTP D hold_n q VPWR sky130_fd_pr__pfet_01v8 w=1 l=0.15

* latch with a weak feedback inverter
XFP qn q VPWR VPWR sky130_fd_pr__pfet_01v8 w=1 l=0.15
XFN qn q VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XBP q qn VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=1
XBN q qn VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=1

* nand of A and qn
XNP1 Y A VPWR VPWR sky130_fd_pr__pfet_01v8 w=1 l=0.15
XNP2 Y qn VPWR VPWR sky130_fd_pr__pfet_01v8 w=1 l=0.15
XNN1 Y A nmid VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNN2 nmid qn VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends

* the same latch with the pass gate listed ahead of the hold inverter
.subckt group_latch_reordered A D HOLD Y VPWR VGND
*.PININFO A:I D:I HOLD:I Y:O VPWR:I VGND:I
XTN D HOLD q VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XTP D hold_n q VPWR sky130_fd_pr__pfet_01v8 w=1 l=0.15
XHP hold_n HOLD VPWR VPWR sky130_fd_pr__pfet_01v8 w=1 l=0.15
XHN hold_n HOLD VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XFP qn q VPWR VPWR sky130_fd_pr__pfet_01v8 w=1 l=0.15
XFN qn q VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XBP q qn VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=1
XBN q qn VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=1
XNP1 Y A VPWR VPWR sky130_fd_pr__pfet_01v8 w=1 l=0.15
XNP2 Y qn VPWR VPWR sky130_fd_pr__pfet_01v8 w=1 l=0.15
XNN1 Y A nmid VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNN2 nmid qn VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
