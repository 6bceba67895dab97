* rhigh segments that must stay apart
.subckt blocked p q r s t u g gnd
X0 p j1 gnd rhigh l=20u w=0.5u b=0
X1 j1 q gnd rhigh l=20u w=0.5u b=0
X2 g j1 gnd gnd sg13_hv_nmos ad=0.2p pd=1.2u as=0.2p ps=1.2u w=1u l=0.5u pre_layout=0
X3 r j2 gnd rhigh l=20u w=0.5u b=0
X4 j2 s gnd rhigh l=20u w=1u b=0
X5 t u gnd rhigh l=20u w=0.5u b=0
X6 u gnd gnd rhigh l=20u w=0.5u b=0
X7 p j3 gnd rhigh l=20u w=0.5u b=0
X8 j3 q j3 rhigh l=20u w=0.5u b=0
X9 p j4 gnd rhigh l=20u w=0.5u b=0
R0 j4 q 1e3
Cw0 j2 gnd 1e-16
.ends blocked
