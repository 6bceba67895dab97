* a line that no step reads
.subckt bad a b gnd
X0 a b gnd rhigh l=20u w=0.5u b=0
M1 a b gnd gnd nmos w=1u l=1u
.ends bad
