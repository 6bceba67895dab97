* MP and MN gate drivers with gate-sensed dead time
.subckt drv_hsls pvin gnd hs_p ls_p gp gn

* GATE SENSING
* Skewed inverters: MN counts as off below about 0.7 V on gn and MP above about PVIN - 0.75 V
* on gp, where each carries well under 1 mA. Two small inverters square up the slow edge.
XSNn mn_raw gn gnd gnd sg13_hv_nmos w=8u l=0.45u
XSNp mn_raw gn pvin pvin sg13_hv_pmos w=0.5u l=1.5u
XSN1n mn_on mn_raw gnd gnd sg13_hv_nmos w=2.34u l=0.45u
XSN1p mn_on mn_raw pvin pvin sg13_hv_pmos w=7.91u l=0.4u
XSN2n mn_off mn_on gnd gnd sg13_hv_nmos w=2.34u l=0.45u
XSN2p mn_off mn_on pvin pvin sg13_hv_pmos w=7.91u l=0.4u
XSPn mp_raw gp gnd gnd sg13_hv_nmos w=0.5u l=8u
XSPp mp_raw gp pvin pvin sg13_hv_pmos w=10u l=0.4u
XSP1n mp_off mp_raw gnd gnd sg13_hv_nmos w=2.34u l=0.45u
XSP1p mp_off mp_raw pvin pvin sg13_hv_pmos w=7.91u l=0.4u
XSP2n mp_off_n mp_off gnd gnd sg13_hv_nmos w=2.34u l=0.45u
XSP2p mp_off_n mp_off pvin pvin sg13_hv_pmos w=7.91u l=0.4u

* MP PATH
* gp falls on hs_p only once MN is seen off
XNAp1 pa hs_p pvin pvin sg13_hv_pmos w=7.91u l=0.4u
XNAp2 pa mn_off pvin pvin sg13_hv_pmos w=7.91u l=0.4u
XNAn1 pa hs_p na1 gnd sg13_hv_nmos w=4.68u l=0.45u
XNAn2 na1 mn_off gnd gnd sg13_hv_nmos w=4.68u l=0.45u
XP1n pb pa gnd gnd sg13_hv_nmos w=15.61u l=0.45u
XP1p pb pa pvin pvin sg13_hv_pmos w=52.74u l=0.4u ng=6
XP2n gp pb gnd gnd sg13_hv_nmos w=93.68u l=0.45u ng=10        ; 15 ohm into the 20 pF MP gate, gm/ID sizing
XP2p gp pb pvin pvin sg13_hv_pmos w=316.44u l=0.4u ng=32

* MN PATH
* gn rises on ls_p only once MP is seen off
XLSn ls_n ls_p gnd gnd sg13_hv_nmos w=2.34u l=0.45u
XLSp ls_n ls_p pvin pvin sg13_hv_pmos w=7.91u l=0.4u
XNOp1 no1 ls_n pvin pvin sg13_hv_pmos w=15.82u l=0.4u
XNOp2 nb mp_off_n no1 pvin sg13_hv_pmos w=15.82u l=0.4u
XNOn1 nb ls_n gnd gnd sg13_hv_nmos w=2.34u l=0.45u
XNOn2 nb mp_off_n gnd gnd sg13_hv_nmos w=2.34u l=0.45u
XN1n nc nb gnd gnd sg13_hv_nmos w=8.78u l=0.45u
XN1p nc nb pvin pvin sg13_hv_pmos w=29.67u l=0.4u ng=3
XN2n gn nc gnd gnd sg13_hv_nmos w=46.84u l=0.45u ng=5        ; 30 ohm into the 9 pF MN gate, gm/ID sizing
XN2p gn nc pvin pvin sg13_hv_pmos w=158.22u l=0.4u ng=16
.ends drv_hsls
