* a 100 fF capacitor with one port more than a core cell has, which no supply or pin names
.subckt extra_port A VGND VNB VPB VPWR VBIAS
c1 A VGND 100f
.ends
