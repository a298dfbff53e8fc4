* cells whose pin loads differ in a voltage class that a logic level alone does not show

* G is high in both states of S: passed by an nfet (a threshold short) or by a pfet (full)
.subckt key_passed A S VPWR VGND
*.PININFO A:I S:I VPWR:I VGND:I
XPN VPWR S G VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPP G S VPWR VPWR sky130_fd_pr__pfet_01v8 w=1 l=0.15
XL A G M VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends

* G is high in both states of S: from the low supply with S low, from the high one with S high
.subckt key_domains A S VLO VHI VGND
*.PININFO A:I S:I VLO:I VHI:I VGND:I
XIP SB S VHI VHI sky130_fd_pr__pfet_01v8 w=1 l=0.15
XIN SB S VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XLO G S VLO VLO sky130_fd_pr__pfet_01v8 w=1 l=0.15
XHI G SB VHI VHI sky130_fd_pr__pfet_01v8 w=1 l=0.15
XL A G M VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends

* a pad whose pull-down is set by a latch that HOLD low closes; PAD reaches a gate through a resistor
.subckt key_hold PAD D HOLD Y VPWR VGND
*.PININFO PAD:I D:I HOLD:I Y:O VPWR:I VGND:I
XHP hold_n HOLD VPWR VPWR sky130_fd_pr__pfet_01v8 w=1 l=0.15
XHN hold_n HOLD VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XTN D HOLD q VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XTP D hold_n q VPWR sky130_fd_pr__pfet_01v8 w=1 l=0.15
XFP qn q VPWR VPWR sky130_fd_pr__pfet_01v8 w=1 l=0.15
XFN qn q VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XBP q qn VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=1
XBN q qn VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=1
XDN PAD qn VGND VGND sky130_fd_pr__nfet_01v8 w=5 l=0.5
RP PAD inner 1000
XGN Y inner VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XGP Y inner VPWR VPWR sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends
