* A feeds four nands, each with a side input of its own, so every side input sets a node near A
.subckt group_fanout A S1 S2 S3 S4 Y1 Y2 Y3 Y4 VPWR VGND
*.PININFO A:I S1:I S2:I S3:I S4:I Y1:O Y2:O Y3:O Y4:O VPWR:I VGND:I
XP1A Y1 A VPWR VPWR sky130_fd_pr__pfet_01v8 w=1 l=0.15
XP1S Y1 S1 VPWR VPWR sky130_fd_pr__pfet_01v8 w=1 l=0.15
XN1A Y1 A m1 VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN1S m1 S1 VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP2A Y2 A VPWR VPWR sky130_fd_pr__pfet_01v8 w=1 l=0.15
XP2S Y2 S2 VPWR VPWR sky130_fd_pr__pfet_01v8 w=1 l=0.15
XN2A Y2 A m2 VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2S m2 S2 VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP3A Y3 A VPWR VPWR sky130_fd_pr__pfet_01v8 w=1 l=0.15
XP3S Y3 S3 VPWR VPWR sky130_fd_pr__pfet_01v8 w=1 l=0.15
XN3A Y3 A m3 VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN3S m3 S3 VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP4A Y4 A VPWR VPWR sky130_fd_pr__pfet_01v8 w=1 l=0.15
XP4S Y4 S4 VPWR VPWR sky130_fd_pr__pfet_01v8 w=1 l=0.15
XN4A Y4 A m4 VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN4S m4 S4 VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
