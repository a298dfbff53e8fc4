* pad_top calls pad_ring, which calls pad_top again
.SUBCKT pad_top PAD OUT
Xring PAD OUT pad_ring
.ENDS pad_top

.SUBCKT pad_ring A Y
Xtop A Y pad_top
.ENDS pad_ring
