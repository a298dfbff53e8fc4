* a 100 fF capacitor in the port order of a core cell
.subckt cap100f A VGND VNB VPB VPWR
c1 A VGND 100f
.ends
