.subckt graph_pair A B C VGND
R1 A mid 100
R2 mid B 150
R3 C VGND 1k
R4 A VGND 10
.ends

.subckt graph_pair_swapped B A C VGND
R1 A mid 100
R2 mid B 150
R3 C VGND 1k
R4 A VGND 10
.ends

.subckt graph_parallel A B
R1 A B 300
R2 A B r=600
.ends

.subckt graph_poly A B
XR1 A B sky130_fd_pr__res_generic_po W=2 L=10.07 m=2
.ends

.subckt graph_poly_narrowest A B
XR1 A B sky130_fd_pr__res_generic_po W=0.057 L=1 m=1
.ends

.subckt graph_metal A B C
RS A B sky130_fd_pr__res_generic_m4 W=12.35 L=0.035
R1 A C 50
RD C dangling sky130_fd_pr__res_generic_m1 W=1 L=1
.ends
