* cells for the operating-point tests

* ratioed level shifter, its nfets of exactly twice the pfets' drive at switch level: nfet pull-downs from a 1.8 V input and its inverse against a cross-coupled pfet
* pair on 3.3 V; P is the measured pin, on the gate of a 3.3 V inverter that Y drives
.subckt op_shifter A P Y VPWR VCC VGND
XI1 AN A VCC VCC sky130_fd_pr__pfet_01v8 w=1 l=0.15
XI2 AN A VGND VGND sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XN1 X A VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.8 l=0.5
XN2 Y AN VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.8 l=0.5
XP1 X Y VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
XP2 Y X VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
XO1 Z P VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
XO2 Z P Y VGND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
.ends

* a latch in the 3.3 V domain written while HLD_H_N is high and kept while it is low; D's path has a
* pass nfet whose output sits a threshold below the rail (node<1>); P is the measured pin, whose
* pull-down nfet the latch turns on
.subckt op_latch D HLD_H_N E P VPWR VGND
XH1 HB HLD_H_N VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
XH2 HB HLD_H_N VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XT1 M HLD_H_N D VGND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
XT2 M HB D VPWR sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
XA1 Q M VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
XA2 Q M VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XF1 M Q VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4
XF2 M Q VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4
XD1 P Q S VGND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5
XD2 S E VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5
XS1 node<1> VPWR VPWR VGND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
RS1 node<1> VGND 1e9
.ends

* G falls only where A and B are both high (two nfets in series against an always-on pfet); P is the
* measured pin, joined to M by a device that G switches
.subckt op_joint A B P VPWR VGND
XU G VGND VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4
XA G A N VGND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5
XB N B VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5
XL P G M VGND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
.ends
