* an always-on pull-up and a pull-down of equal drive fight on Y when B and C are both high
.subckt group_fight A B C Y VPWR VGND
*.PININFO A:I B:I C:I Y:O VPWR:I VGND:I
XGP1 gn B VPWR VPWR sky130_fd_pr__pfet_01v8 w=1 l=0.15
XGP2 gn C VPWR VPWR sky130_fd_pr__pfet_01v8 w=1 l=0.15
XGN1 gn B gmid VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XGN2 gmid C VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XIP g gn VPWR VPWR sky130_fd_pr__pfet_01v8 w=1 l=0.15
XIN g gn VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15

* equal drive, 7 pfet squares against 2.8 nfet squares
XUP Y VGND VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
XDN Y g VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XA Y A load VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
