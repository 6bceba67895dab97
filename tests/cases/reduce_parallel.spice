* parallel fingers, plates in both orders, dummies
.subckt pair avin gnd a b g
X0 a g b gnd sg13_hv_nmos ad=0.2p pd=1.2u as=0.6p ps=3.2u w=1u l=0.5u pre_layout=0
X1 b g a gnd sg13_hv_nmos ad=0.4p pd=2.2u as=0.2p ps=1.2u w=1u l=0.5u pre_layout=0
X2 a g b gnd sg13_hv_nmos ad=0.2p pd=1.2u as=0.2p ps=1.2u w=1u l=0.5u pre_layout=0 m=2
X3 a g b gnd sg13_hv_nmos ad=0.2p pd=1.2u as=0.2p ps=1.2u w=2u l=0.5u pre_layout=0
X4 a b g gnd sg13_hv_nmos ad=0.2p pd=1.2u as=0.2p ps=1.2u w=1u l=0.5u pre_layout=0
X5 avin avin avin avin sg13_hv_pmos ad=0.2p pd=1.2u as=0.2p ps=1.2u w=1u l=4u pre_layout=0
X6 a gnd cap_cmim l=7.43u w=7.43u
X7 gnd a cap_cmim l=7.43u w=7.43u
X8 a gnd cap_cmim l=7.43u w=7.43u
X9 gnd gnd cap_cmim l=7.43u w=7.43u
X10 a gnd cap_cmim l=7.43u w=7.43u
X11 a gnd cap_cmim l=10u w=10u
X12 gnd gnd gnd rhigh l=20u w=0.5u b=0
Cw0 a gnd 1.5e-15
Cw1 a b 2e-16
.ends pair
