* PAD is driven to OUT while OE is high, through a nand and a nor that gate the output pair, and the
* input buffer passes PAD to IN while IE_N is low and ENH is high
.subckt pad_driver PAD OE OUT IE_N ENH IN VDDIO VSSIO
*.PININFO PAD:B OE:I OUT:I IE_N:I ENH:I IN:O VDDIO:I VSSIO:I

* enable inverters
XEP oe_n OE VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
XEN oe_n OE VSSIO VSSIO sky130_fd_pr__nfet_g5v0d10v5 w=0.7 l=0.5
XRP ie IE_N VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
XRN ie IE_N VSSIO VSSIO sky130_fd_pr__nfet_g5v0d10v5 w=0.7 l=0.5

* pull-up gate, the nand of OUT and OE
XUP1 pu OUT VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
XUP2 pu OE VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
XUN1 pu OUT umid VSSIO sky130_fd_pr__nfet_g5v0d10v5 w=0.7 l=0.5
XUN2 umid OE VSSIO VSSIO sky130_fd_pr__nfet_g5v0d10v5 w=0.7 l=0.5

* pull-down gate, the nor of OUT and oe_n
XDP1 dmid OUT VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
XDP2 pd oe_n dmid VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
XDN1 pd OUT VSSIO VSSIO sky130_fd_pr__nfet_g5v0d10v5 w=0.7 l=0.5
XDN2 pd oe_n VSSIO VSSIO sky130_fd_pr__nfet_g5v0d10v5 w=0.7 l=0.5

* output pair
XP PAD pu VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5
XN PAD pd VSSIO VSSIO sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5

* input buffer, the nand of PAD and ie; ENH low forces in_n high through a wide pfet
XIP1 in_n PAD VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
XIP2 in_n ie VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
XIN1 in_n PAD imid VSSIO sky130_fd_pr__nfet_g5v0d10v5 w=0.7 l=0.5
XIN2 imid ie VSSIO VSSIO sky130_fd_pr__nfet_g5v0d10v5 w=0.7 l=0.5
XIH in_n ENH VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5
XBP IN in_n VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
XBN IN in_n VSSIO VSSIO sky130_fd_pr__nfet_g5v0d10v5 w=0.7 l=0.5
.ends
