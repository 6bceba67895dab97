* a subcircuit that the reduction does not know
.subckt odd a b gnd
X0 a b gnd rhigh l=20u w=0.5u b=0
X1 a gnd dantenna w=0.78u l=0.78u
.ends odd
