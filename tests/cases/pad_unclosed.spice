* pad_leaf runs to the end of the file without .ends
.SUBCKT pad_top PAD OUT
Xleaf PAD OUT pad_leaf
.ENDS pad_top

.SUBCKT pad_leaf A Y
R1 A Y 1k
