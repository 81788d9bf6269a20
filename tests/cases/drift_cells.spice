* Stand-in cell netlist
.subckt coqlo_stub top mid
R1 top mid 10k
R2 mid 0 10k
.ends
