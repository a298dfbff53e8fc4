* 100 fF, and 100 fF more switched onto the pin while it is above half of 1.8 V
* below the threshold the extra capacitor is held at 0.9 V, so it joins without a jump;
* the 1 mV hysteresis keeps it joined at the 0.9 V point that the bench puts on each edge
.subckt capswitch A VGND VNB VPB VPWR
c1 A VGND 100f
s1 A n A VGND above
s2 n hold VGND A below
vhold hold VGND 0.9
c2 n VGND 100f
.model above sw vt=0.9 vh=1e-3 ron=1 roff=1e15
.model below sw vt=-0.9 vh=1e-3 ron=1 roff=1e15
.ends
