* one pin on the core supply and one on the I/O supply: 100 fF at A and 50 fF at B
.subckt two_supplies A B VCCD VDDIO VSSD VSSIO
c1 A VSSD 100f
c2 B VSSIO 50f
.ends
