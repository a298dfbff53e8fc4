* Y is held in a fight of equal drive, 1e-4 S each way; S1, S2 and S3 switch pulls on Y weaker than
* the fight's own, and A gates a weak pull-down, so no input decides Y
.subckt group_stuck A S1 S2 S3 Y VPWR VGND
*.PININFO A:I S1:I S2:I S3:I Y:O VPWR:I VGND:I
XUP Y VGND VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.375 l=0.15
XDN Y VPWR VGND VGND sky130_fd_pr__nfet_01v8 w=0.15 l=0.15
XS1 Y S1 VGND VGND sky130_fd_pr__nfet_01v8 w=0.15 l=0.3
XS2 Y S2 VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.15 l=0.3
XS3 Y S3 VGND VGND sky130_fd_pr__nfet_01v8 w=0.15 l=0.6
XA Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.15 l=0.6
.ends
