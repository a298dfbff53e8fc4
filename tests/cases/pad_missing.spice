* pad_top calls pad_absent, which this file does not define
.SUBCKT pad_leaf A Y
R1 A Y 1k
.ENDS pad_leaf

.SUBCKT pad_top PAD OUT
Xleaf PAD OUT pad_leaf
Xabsent PAD OUT pad_absent
XN1 OUT PAD 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=3.0 l=0.5
.ENDS pad_top
