* MA, MB and MF gate drivers with break-before-make at Y
.subckt drv_out pvin gnd sw_a_p sw_b_p fw_p ga gb gf

* GATE SENSING
* Skewed inverters: MF counts as off below about 0.7 V on its gate, MA below about 0.8 V and
* MB above about PVIN - 0.9 V, where each carries well under 1 mA, because the sources of MA
* and MB sit at VC1 and VC2. Small inverters square up the edge.
XSAn ma_raw ga gnd gnd sg13_hv_nmos w=8u l=0.45u
XSAp ma_raw ga pvin pvin sg13_hv_pmos w=0.5u l=0.6u          ; shorter than XSFp for the Y dead time
XSA1n ma_on ma_raw gnd gnd sg13_hv_nmos w=2.34u l=0.45u
XSA1p ma_on ma_raw pvin pvin sg13_hv_pmos w=7.91u l=0.4u
XSA2n ma_off ma_on gnd gnd sg13_hv_nmos w=2.34u l=0.45u
XSA2p ma_off ma_on pvin pvin sg13_hv_pmos w=7.91u l=0.4u
XSFn mf_raw gf gnd gnd sg13_hv_nmos w=8u l=0.45u
XSFp mf_raw gf pvin pvin sg13_hv_pmos w=0.5u l=1.5u
XSF1n mf_on mf_raw gnd gnd sg13_hv_nmos w=2.34u l=0.45u
XSF1p mf_on mf_raw pvin pvin sg13_hv_pmos w=7.91u l=0.4u
XSF2n mf_off mf_on gnd gnd sg13_hv_nmos w=2.34u l=0.45u
XSF2p mf_off mf_on pvin pvin sg13_hv_pmos w=7.91u l=0.4u
XSBn mb_on gb gnd gnd sg13_hv_nmos w=0.5u l=2u            ; 8 um held the Y dead time over 5 ns at ss, 105 C
XSBp mb_on gb pvin pvin sg13_hv_pmos w=10u l=0.4u
XSBbn mb_off mb_on gnd gnd sg13_hv_nmos w=2.34u l=0.45u
XSBbp mb_off mb_on pvin pvin sg13_hv_pmos w=7.91u l=0.4u

* MA PATH
XGAp1 a0 sw_a_p pvin pvin sg13_hv_pmos w=15.82u l=0.4u
XGAp2 a0 mb_off pvin pvin sg13_hv_pmos w=15.82u l=0.4u
XGAp3 a0 mf_off pvin pvin sg13_hv_pmos w=15.82u l=0.4u
XGAn1 a0 sw_a_p a01 gnd sg13_hv_nmos w=14.05u l=0.45u
XGAn2 a01 mb_off a02 gnd sg13_hv_nmos w=14.05u l=0.45u
XGAn3 a02 mf_off gnd gnd sg13_hv_nmos w=14.05u l=0.45u
XA1n a1 a0 gnd gnd sg13_hv_nmos w=2.34u l=0.45u
XA1p a1 a0 pvin pvin sg13_hv_pmos w=7.91u l=0.4u
XA2n a2 a1 gnd gnd sg13_hv_nmos w=9.37u l=0.45u
XA2p a2 a1 pvin pvin sg13_hv_pmos w=31.64u l=0.4u ng=4
XA3n ga a2 gnd gnd sg13_hv_nmos w=56.21u l=0.45u ng=6       ; 25 ohm into the 12 pF MA gate, gm/ID sizing
XA3p ga a2 pvin pvin sg13_hv_pmos w=189.86u l=0.4u ng=19

* MB PATH
XGBp1 b0 sw_b_p pvin pvin sg13_hv_pmos w=15.82u l=0.4u
XGBp2 b0 ma_off pvin pvin sg13_hv_pmos w=15.82u l=0.4u
XGBp3 b0 mf_off pvin pvin sg13_hv_pmos w=15.82u l=0.4u
XGBn1 b0 sw_b_p b01 gnd sg13_hv_nmos w=14.05u l=0.45u
XGBn2 b01 ma_off b02 gnd sg13_hv_nmos w=14.05u l=0.45u
XGBn3 b02 mf_off gnd gnd sg13_hv_nmos w=14.05u l=0.45u
XB1n b1 b0 gnd gnd sg13_hv_nmos w=17.56u l=0.45u
XB1p b1 b0 pvin pvin sg13_hv_pmos w=59.33u l=0.4u ng=6
XB2n gb b1 gnd gnd sg13_hv_nmos w=117.09u l=0.45u ng=12     ; 12 ohm into the 28 pF MB gate, gm/ID sizing
XB2p gb b1 pvin pvin sg13_hv_pmos w=395.54u l=0.4u ng=40

* MF PATH
XGFp1 f0 fw_p pvin pvin sg13_hv_pmos w=15.82u l=0.4u
XGFp2 f0 ma_off pvin pvin sg13_hv_pmos w=15.82u l=0.4u
XGFp3 f0 mb_off pvin pvin sg13_hv_pmos w=15.82u l=0.4u
XGFn1 f0 fw_p f01 gnd sg13_hv_nmos w=14.05u l=0.45u
XGFn2 f01 ma_off f02 gnd sg13_hv_nmos w=14.05u l=0.45u
XGFn3 f02 mb_off gnd gnd sg13_hv_nmos w=14.05u l=0.45u
XF1n gf f0 gnd gnd sg13_hv_nmos w=23.42u l=0.45u ng=3       ; 60 ohm into the 5 pF MF gate, gm/ID sizing
XF1p gf f0 pvin pvin sg13_hv_pmos w=79.11u l=0.4u ng=8
.ends drv_out
