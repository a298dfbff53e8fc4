.subckt graph_unended A B
R1 A B 10
