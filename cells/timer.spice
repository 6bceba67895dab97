* Mode-control timer: switched-capacitor I_REF, C_DC and its threshold comparator
.subckt timer avin gnd vref sel_a tmr_a isen_a isen_b ib ret tdone

* VREF FILTER
XRref vref vref_f gnd rhigh w=0.5u l=73.53u                      ; 200 kOhm
XCref vref_f gnd cap_cmim w=36.51u l=36.51u                        ; 2 pF

* BIAS
XMbias ib ib avin avin sg13_hv_pmos w=27.5u l=2u ng=3              ; gm/ID 8 at 10 uA

* CONTROL INVERTERS
XMsn selb sel_a gnd gnd sg13_hv_nmos w=0.28u l=0.45u
XMsp selb sel_a avin avin sg13_hv_pmos w=0.95u l=0.4u
XMtn tmrb tmr_a gnd gnd sg13_hv_nmos w=0.28u l=0.45u
XMtp tmrb tmr_a avin avin sg13_hv_pmos w=0.95u l=0.4u

* NON-OVERLAPPING PHASES
XNa1 ph1 sel_a gnd gnd sg13_hv_nmos w=0.28u l=0.45u
XNa2 ph1 ph2 gnd gnd sg13_hv_nmos w=0.28u l=0.45u
XPa1 ua sel_a avin avin sg13_hv_pmos w=1.9u l=0.4u
XPa2 ph1 ph2 ua avin sg13_hv_pmos w=1.9u l=0.4u
XNb1 ph2 selb gnd gnd sg13_hv_nmos w=0.28u l=0.45u
XNb2 ph2 ph1 gnd gnd sg13_hv_nmos w=0.28u l=0.45u
XPb1 ub selb avin avin sg13_hv_pmos w=1.9u l=0.4u
XPb2 ph2 ph1 ub avin sg13_hv_pmos w=1.9u l=0.4u

* SWITCHED-CAPACITOR REFERENCE
* The flying capacitor, its twin on n and C_DC are 16, 16 and 17 units of one common-centroid
* array, so t_D rests on a count ratio.
XCsc1 fa fb cap_cmim w=7.43u l=7.43u   ; flying, plates swap at every sel_a edge
XCsc2 fa fb cap_cmim w=7.43u l=7.43u
XCsc3 fa fb cap_cmim w=7.43u l=7.43u
XCsc4 fa fb cap_cmim w=7.43u l=7.43u
XCsc5 fa fb cap_cmim w=7.43u l=7.43u
XCsc6 fa fb cap_cmim w=7.43u l=7.43u
XCsc7 fa fb cap_cmim w=7.43u l=7.43u
XCsc8 fa fb cap_cmim w=7.43u l=7.43u
XCsc9 fa fb cap_cmim w=7.43u l=7.43u
XCsc10 fa fb cap_cmim w=7.43u l=7.43u
XCsc11 fa fb cap_cmim w=7.43u l=7.43u
XCsc12 fa fb cap_cmim w=7.43u l=7.43u
XCsc13 fa fb cap_cmim w=7.43u l=7.43u
XCsc14 fa fb cap_cmim w=7.43u l=7.43u
XCsc15 fa fb cap_cmim w=7.43u l=7.43u
XCsc16 fa fb cap_cmim w=7.43u l=7.43u
XCn1 n gnd cap_cmim w=7.43u l=7.43u     ; twin of the flying capacitor
XCn2 n gnd cap_cmim w=7.43u l=7.43u
XCn3 n gnd cap_cmim w=7.43u l=7.43u
XCn4 n gnd cap_cmim w=7.43u l=7.43u
XCn5 n gnd cap_cmim w=7.43u l=7.43u
XCn6 n gnd cap_cmim w=7.43u l=7.43u
XCn7 n gnd cap_cmim w=7.43u l=7.43u
XCn8 n gnd cap_cmim w=7.43u l=7.43u
XCn9 n gnd cap_cmim w=7.43u l=7.43u
XCn10 n gnd cap_cmim w=7.43u l=7.43u
XCn11 n gnd cap_cmim w=7.43u l=7.43u
XCn12 n gnd cap_cmim w=7.43u l=7.43u
XCn13 n gnd cap_cmim w=7.43u l=7.43u
XCn14 n gnd cap_cmim w=7.43u l=7.43u
XCn15 n gnd cap_cmim w=7.43u l=7.43u
XCn16 n gnd cap_cmim w=7.43u l=7.43u
XS1 n ph1 fa gnd sg13_hv_nmos w=2.37u l=0.45u                    ; 1 kOhm at 1.8 V of drive
XS2 fb ph1 gnd gnd sg13_hv_nmos w=2.37u l=0.45u
XS3 fa ph2 gnd gnd sg13_hv_nmos w=2.37u l=0.45u
XS4 n ph2 fb gnd sg13_hv_nmos w=2.37u l=0.45u
* XRleak gives n a DC path, without which the operating point fails at every corner. The kit
* model puts half of its 0.17 pF on n, but the drawn serpentine spreads it over 53 segments,
* so the twin keeps all 16 units.
XRleak n gnd gnd rhigh w=0.5u l=1838.24u                          ; 5 MOhm, about 0.5% of I_REF

* REFERENCE LOOP
* The input pair is split by XRd so that the loop integrator has a low gm and a
* linear range wider than the 1.2 V sawtooth on n.
XMta ta ib avin avin sg13_hv_pmos w=1.37u l=2u                ; 0.5 uA each side
XMtb tb ib avin avin sg13_hv_pmos w=1.37u l=2u
XRd ta tb gnd rhigh w=0.5u l=367.65u                              ; 1 MOhm
XMia o n ta avin sg13_hv_pmos w=16.11u l=4u                    ; gm/ID 15
XMib db vref_f tb avin sg13_hv_pmos w=16.11u l=4u
XMla o db ra gnd sg13_hv_nmos w=5.13u l=4u
XMlb db db rb gnd sg13_hv_nmos w=5.13u l=4u
XRla ra gnd gnd rhigh w=0.5u l=183.82u                            ; 500 kOhm
XRlb rb gnd gnd rhigh w=0.5u l=183.82u
XCi o gnd cap_cmim w=44.72u l=44.72u                               ; 3 pF, about 100 kHz loop, 54 deg at ff_hot
XMx gy o rx gnd sg13_hv_nmos w=3.31u l=1u                     ; gm/ID 20 at I_REF / 20
XRx rx gnd gnd rhigh w=0.5u l=110.29u                             ; 300 kOhm
XMy gy gy avin avin sg13_hv_pmos w=1.18u l=4u                 ; gm/ID 5
XM1 n gy avin avin sg13_hv_pmos w=23.6u l=4u ng=3                  ; 12 uA into the SC node
XRf gy g2 gnd rhigh w=0.5u l=183.82u                              ; 500 kOhm
XCf g2 avin cap_cmim w=18.26u l=18.26u                             ; 0.5 pF, smooths the copy
XM2 d g2 avin avin sg13_hv_pmos w=23.6u l=4u ng=3                  ; I_REF copy

* C_DC AND SENSE SELECTION
* I_SEN is taken from d, above the gate-grounded cascode, so the lsense output stays
* saturated while t starts from zero.
XMcas t gnd d avin sg13_hv_pmos w=15.62u l=1u                  ; gm/ID 8
XMdum dd ib avin avin sg13_hv_pmos w=22u l=2u ng=3               ; 8 uA for the unselected output
XMdc gnd gnd dd avin sg13_hv_pmos w=10.41u l=1u
XSa1 d selb isen_a gnd sg13_hv_nmos w=0.42u l=0.45u
XSa2 dd sel_a isen_a gnd sg13_hv_nmos w=0.42u l=0.45u
XSb1 d sel_a isen_b gnd sg13_hv_nmos w=0.42u l=0.45u
XSb2 dd selb isen_b gnd sg13_hv_nmos w=0.42u l=0.45u
XCdc1 t gnd cap_cmim w=7.43u l=7.43u    ; 17 units, 1.408 pF, aims t_D(0) at 80 ns with the comparator delay
XCdc2 t gnd cap_cmim w=7.43u l=7.43u
XCdc3 t gnd cap_cmim w=7.43u l=7.43u
XCdc4 t gnd cap_cmim w=7.43u l=7.43u
XCdc5 t gnd cap_cmim w=7.43u l=7.43u
XCdc6 t gnd cap_cmim w=7.43u l=7.43u
XCdc7 t gnd cap_cmim w=7.43u l=7.43u
XCdc8 t gnd cap_cmim w=7.43u l=7.43u
XCdc9 t gnd cap_cmim w=7.43u l=7.43u
XCdc10 t gnd cap_cmim w=7.43u l=7.43u
XCdc11 t gnd cap_cmim w=7.43u l=7.43u
XCdc12 t gnd cap_cmim w=7.43u l=7.43u
XCdc13 t gnd cap_cmim w=7.43u l=7.43u
XCdc14 t gnd cap_cmim w=7.43u l=7.43u
XCdc15 t gnd cap_cmim w=7.43u l=7.43u
XCdc16 t gnd cap_cmim w=7.43u l=7.43u
XCdc17 t gnd cap_cmim w=7.43u l=7.43u
XMrst t tmrb gnd gnd sg13_hv_nmos w=7.41u l=0.45u                ; 200 Ohm, 2.4 mV left by I_REF

* THRESHOLD COMPARATOR
XMtc1 c1t ib avin avin sg13_hv_pmos w=8.25u l=2u              ; 3 uA
XMc1a c1x t c1t avin sg13_hv_pmos w=11.1u l=1u                ; gm/ID 15
XMc1b o1 vref_f c1t avin sg13_hv_pmos w=11.1u l=1u
XMc1c c1x c1x gnd gnd sg13_hv_nmos w=0.98u l=1u
XMc1d o1 c1x gnd gnd sg13_hv_nmos w=0.98u l=1u
XMc1e c1o o1 gnd gnd sg13_hv_nmos w=1.31u l=1u                ; load current density
XMlc1 c1o ib avin avin sg13_hv_pmos w=5.5u l=2u              ; 2 uA
XMc1n thr c1o gnd gnd sg13_hv_nmos w=0.28u l=0.45u
XMc1p thr c1o avin avin sg13_hv_pmos w=0.95u l=0.4u

* OUTPUT
* tmr_a sits at the bottom of the stack so that k is already low when thr or ret rises.
XAn1 k tmr_a gnd gnd sg13_hv_nmos w=0.56u l=0.45u
XAn2 tdb thr k gnd sg13_hv_nmos w=0.28u l=0.45u
XAn3 tdb ret k gnd sg13_hv_nmos w=0.28u l=0.45u
XAp1 tdb tmr_a avin avin sg13_hv_pmos w=0.95u l=0.4u
XAp2 tdb thr j avin sg13_hv_pmos w=1.9u l=0.4u
XAp3 j ret avin avin sg13_hv_pmos w=1.9u l=0.4u
XMon tdone tdb gnd gnd sg13_hv_nmos w=0.28u l=0.45u
XMop tdone tdb avin avin sg13_hv_pmos w=0.95u l=0.4u
.ends timer
