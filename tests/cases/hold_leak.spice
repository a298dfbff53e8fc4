* D reaches the storage node q while HLD is high, and q keeps its charge while HLD is low; with q high,
* A meets ground through 10 Mohm and the switch. q leaks to ground through 1 Gohm, a 1 ms time constant,
* so an operating point with HLD low finds q low whatever was written before the hold
.subckt hold_leak A D HLD VGND VNB VPB VPWR
*.PININFO A:I D:I HLD:I VGND:I VNB:I VPB:I VPWR:I

* hold inverter
XHP hold_n HLD VPWR VPWR sky130_fd_pr__pfet_01v8 w=1 l=0.15
XHN hold_n HLD VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15

* pass gate and storage node
XTN D HLD q VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XTP D hold_n q VPWR sky130_fd_pr__pfet_01v8 w=1 l=0.15
cq q VGND 1p
rq q VGND 1g

* the pin's load and its path to ground
c1 A VGND 100f
r1 A m 10meg
XS m q VGND VGND sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
