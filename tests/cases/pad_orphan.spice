+ VPWR VGND
* a continuation line opens the file, with no statement for it to continue
.SUBCKT pad_top PAD OUT
R1 PAD OUT 1k
.ENDS pad_top
