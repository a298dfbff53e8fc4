* pad_leaf has no .ends before the next .subckt
.SUBCKT pad_leaf A Y
R1 A Y 1k

.SUBCKT pad_top PAD OUT
Xleaf PAD OUT pad_leaf
.ENDS pad_top
