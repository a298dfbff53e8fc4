* PAD joined to PAD_A through 250 ohm, an inverter on PAD with a second pull-down on PAD_A and a foot
* gated by EN, and RES pulled up to VDDIO through 10 kohm and a pfet gated by DIS, with EN passing a
* 10 fF load onto the pull-up's node
.subckt pad_alias PAD PAD_A EN RES DIS Y VDDIO VSSIO VCCD VSSD
*.PININFO PAD:B PAD_A:B EN:I RES:B DIS:I Y:O VDDIO:I VSSIO:I VCCD:I VSSD:I
R1 PAD PAD_A 250
XP Y PAD VCCD VCCD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XN Y PAD foot VSSD sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNA Y PAD_A foot VSSD sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XF foot EN VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
R2 RES up 10k
XU up DIS VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
XK up EN keep VSSIO sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
C1 keep VSSIO 10f
.ends
