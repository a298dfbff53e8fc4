* OUT is the latch's own data input: it reaches q while HLD is high, and q keeps its level while HLD is low
.subckt hold_own OUT HLD VGND VNB VPB VPWR
*.PININFO OUT:I HLD:I VGND:I VNB:I VPB:I VPWR:I

* hold inverter
XHP hold_n HLD VPWR VPWR sky130_fd_pr__pfet_01v8 w=1 l=0.15
XHN hold_n HLD VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15

* pass gate
XTN OUT HLD q VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XTP OUT hold_n q VPWR sky130_fd_pr__pfet_01v8 w=1 l=0.15

* latch with a weak feedback inverter
XFP qn q VPWR VPWR sky130_fd_pr__pfet_01v8 w=1 l=0.15
XFN qn q VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XBP q qn VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=1
XBN q qn VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=1
.ends
