.subckt lvl_dn in out avin vddl gnd

* FIRST STAGE ON VDDL
* Thick-oxide gates take the full AVIN swing, and the PMOS stays off with its gate above VDDL.
XMup mid in vddl vddl sg13_hv_pmos w=2.1u l=0.4u      ; 0.5 ns edge into 10 fF at 1.1 V, gm/ID sizing
XMdown mid in gnd gnd sg13_hv_nmos w=0.3u l=0.45u     ; minimum width covers the same edge

* OUTPUT
Xinvert out mid vddl gnd sg13g2_inv_1

.ends
