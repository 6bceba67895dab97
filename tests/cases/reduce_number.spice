* a capacitor value that is no number
.subckt odd a b gnd
X0 a b gnd rhigh l=20u w=0.5u b=0
Cw0 a gnd 1.5fx
.ends odd
