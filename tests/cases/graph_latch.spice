* qn is an output port, so the trace from the nand goes on through it into the latch
.subckt graph_latch A D CLK QN Y VPWR VGND
*.PININFO A:I D:I CLK:I QN:O Y:O VPWR:I VGND:I

* clock inverter
XCP clk_n CLK VPWR VPWR sky130_fd_pr__pfet_01v8 w=1 l=0.15
XCN clk_n CLK VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15

* pass gate
XTN D CLK q VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XTP D clk_n q VPWR sky130_fd_pr__pfet_01v8 w=1 l=0.15

* cross-coupled pair
XFP QN q VPWR VPWR sky130_fd_pr__pfet_01v8 w=1 l=0.15
XFN QN q VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XBP q QN VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=1
XBN q QN VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=1

* nand of A and QN
XNP1 Y A VPWR VPWR sky130_fd_pr__pfet_01v8 w=1 l=0.15
XNP2 Y QN VPWR VPWR sky130_fd_pr__pfet_01v8 w=1 l=0.15
XNN1 Y A nmid VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNN2 nmid QN VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
