* pseudo-nmos inverters: an always-on pfet of 10 squares against a pull-down of 6, 7.6, 8.4 and 12 nfet squares
.subckt group_pulldown_15 A Y VPWR VGND
*.PININFO A:I Y:O VPWR:I VGND:I
XP Y VGND VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
XN Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.9 l=0.15
.ends

.subckt group_pulldown_19 A Y VPWR VGND
*.PININFO A:I Y:O VPWR:I VGND:I
XP Y VGND VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
XN Y A VGND VGND sky130_fd_pr__nfet_01v8 w=1.14 l=0.15
.ends

.subckt group_pulldown_21 A Y VPWR VGND
*.PININFO A:I Y:O VPWR:I VGND:I
XP Y VGND VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
XN Y A VGND VGND sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
.ends

.subckt group_pulldown_30 A Y VPWR VGND
*.PININFO A:I Y:O VPWR:I VGND:I
XP Y VGND VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
XN Y A VGND VGND sky130_fd_pr__nfet_01v8 w=1.8 l=0.15
.ends

* the mirror image: an always-on nfet of 4 squares against a pull-up of 15, 19, 21 and 30 pfet squares
.subckt group_pullup_15 A Y VPWR VGND
*.PININFO A:I Y:O VPWR:I VGND:I
XN Y VPWR VGND VGND sky130_fd_pr__nfet_01v8 w=0.6 l=0.15
XP Y A VPWR VPWR sky130_fd_pr__pfet_01v8 w=2.25 l=0.15
.ends

.subckt group_pullup_19 A Y VPWR VGND
*.PININFO A:I Y:O VPWR:I VGND:I
XN Y VPWR VGND VGND sky130_fd_pr__nfet_01v8 w=0.6 l=0.15
XP Y A VPWR VPWR sky130_fd_pr__pfet_01v8 w=2.85 l=0.15
.ends

.subckt group_pullup_21 A Y VPWR VGND
*.PININFO A:I Y:O VPWR:I VGND:I
XN Y VPWR VGND VGND sky130_fd_pr__nfet_01v8 w=0.6 l=0.15
XP Y A VPWR VPWR sky130_fd_pr__pfet_01v8 w=3.15 l=0.15
.ends

.subckt group_pullup_30 A Y VPWR VGND
*.PININFO A:I Y:O VPWR:I VGND:I
XN Y VPWR VGND VGND sky130_fd_pr__nfet_01v8 w=0.6 l=0.15
XP Y A VPWR VPWR sky130_fd_pr__pfet_01v8 w=4.5 l=0.15
.ends
