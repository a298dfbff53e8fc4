* a 1 pF pad pin on VDDIO with a leak to VSSIO whose static correction over the rise is 10.55%
* (64 kohm) and 9.51% (71 kohm) of the charge at a 6.75 ns span from the crossing to the window's end
.subckt pad_leak_over PAD VDDIO VSSIO VCCD VSSD
C1 PAD VSSIO 1p
R1 PAD VSSIO 64k
.ends

.subckt pad_leak_under PAD VDDIO VSSIO VCCD VSSD
C1 PAD VSSIO 1p
R1 PAD VSSIO 71k
.ends
