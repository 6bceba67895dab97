.subckt lvl_up in out vddl vddh gnd

* INPUT PHASES
Xinvert in_b in vddl gnd sg13g2_inv_1

* PULL-DOWNS AND LATCH
* The pull-downs carry four times the latch current at the lowest VDDL (gm/ID sizing).
XMdown x in gnd gnd sg13_hv_nmos w=7.22u l=0.45u
XMdown_b y in_b gnd gnd sg13_hv_nmos w=7.22u l=0.45u
XMup x y vddh vddh sg13_hv_pmos w=0.58u l=0.6u     ; 60 uA at 3.3 V, gm/ID sizing
XMup_b y x vddh vddh sg13_hv_pmos w=0.58u l=0.6u

* OUTPUT
XMout_n out x gnd gnd sg13_hv_nmos w=0.74u l=0.45u    ; 0.5 ns into 50 fF, gm/ID sizing
XMout_p out x vddh vddh sg13_hv_pmos w=2.11u l=0.4u

.ends
