* 100 fF at the pin, and 100 fF more behind 10 Mohm (1 us), a tail that moves little in a short window
.subckt tail_1us A VGND VNB VPB VPWR
c1 A VGND 100f
r1 A inner 10meg
c2 inner VGND 100f
.ends
