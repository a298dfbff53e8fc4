.subckt graph_two A B
R1 A B 10
.ends

.subckt graph_unknown A Y VPWR VGND
X1 A Y VPWR VGND nokit_inv
.ends

.subckt graph_three_terminals A Y VGND
XN Y A VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends

.subckt graph_bipolar C B E
XQ C B E sky130_fd_pr__pnp_05v5_W0p68L0p68
.ends

.subckt graph_source A VGND
V1 A VGND 1.8
.ends

.subckt graph_port_count A B C
X1 A B C graph_two
.ends

.subckt graph_negative A B
R1 A B -5
.ends

.subckt graph_zero_multiplier A B
XR1 A B sky130_fd_pr__res_generic_po W=2 L=1 m=0
.ends

.subckt graph_narrow_poly A B
XR1 A B sky130_fd_pr__res_generic_po W=0.056 L=1 m=1
.ends
