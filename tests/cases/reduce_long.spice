* rhigh serpentine of five 40 um segments, longer than one merged piece
.subckt long p q gnd
X0 p j1 gnd rhigh l=40u w=0.5u b=0
X1 j1 j2 gnd rhigh l=40u w=0.5u b=0
X2 j2 j3 gnd rhigh l=40u w=0.5u b=0
X3 j3 j4 gnd rhigh l=40u w=0.5u b=0
X4 j4 q gnd rhigh l=40u w=0.5u b=0
Cw0 j1 gnd 4e-16
Cw1 j2 gnd 3e-16
Cw2 j3 gnd 2e-16
Cw3 j4 gnd 1e-16
.ends long
