* rhigh serpentine from p to q with three segments, one of them turned
.subckt chain p q gnd
X0 p x1 gnd rhigh l=20u w=0.5u b=0
X1 x2 x1 gnd rhigh l=30u w=0.5u b=0
X2 x2 q gnd rhigh l=25u w=0.5u b=0
Cw0 gnd x1 4e-16
Cw1 x2 gnd 2e-16
Cw2 x1 x2 1e-16
Cw3 p q 3e-17
Cw4 x1 body 8e-18
Cw5 gnd body 2.5e-15
Rfloat0 body 0 1e15
.ends chain
