* a 1 pF capacitor in the port order of a core cell
.subckt cap1p A VGND VNB VPB VPWR
c1 A VGND 1p
.ends
