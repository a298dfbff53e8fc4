.subckt graph_pininfo A B
*.PININFO A:I B
R1 A B 10
.ends
