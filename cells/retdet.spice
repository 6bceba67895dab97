* Volt-second return detector on the Kelvin taps, with a floor at zero inductor current
.subckt retdet avin gnd lx_k y_k sel_a hs_a ib ret

* BIAS
XMbias ib ib avin avin sg13_hv_pmos w=27.5u l=2u ng=3              ; gm/ID 8 at 10 uA

* CONTROL INVERTERS
XMsn selb sel_a gnd gnd sg13_hv_nmos w=0.28u l=0.45u
XMsp selb sel_a avin avin sg13_hv_pmos w=0.95u l=0.4u
XMhn hsb hs_a gnd gnd sg13_hv_nmos w=0.28u l=0.45u
XMhp hsb hs_a avin avin sg13_hv_pmos w=0.95u l=0.4u

* INPUT DIVIDERS
* Both taps see the same network. The AVIN shift keeps each follower conducting down to about
* -0.5 V of input, so a dead-time swing does not cut the converter off, and it cancels between
* the two integrators of a slot.
XRtx lx_k qx gnd rppd w=1u l=580.11u                              ; 150 kOhm
XRbx qx gnd gnd rppd w=1u l=193.19u                               ; 50 kOhm, gain 0.241
XRux avin qx gnd rhigh w=0.5u l=336.01u                           ; 994 kOhm, 0.12 V shift
XRty y_k qy gnd rppd w=1u l=580.11u
XRby qy gnd gnd rppd w=1u l=193.19u
XRuy avin qy gnd rhigh w=0.5u l=336.01u

* V-TO-I CONVERTERS
XMvtx vtx ib avin avin sg13_hv_pmos w=16.5u l=2u                ; 6 uA tail
XMvxa vax qx vtx avin sg13_hv_pmos w=6.51u l=0.6u                ; gm/ID 12
XMvxb vox sx vtx avin sg13_hv_pmos w=6.51u l=0.6u
XMvxc vax vax gnd gnd sg13_hv_nmos w=0.99u l=0.6u
XMvxd vox vax gnd gnd sg13_hv_nmos w=0.99u l=0.6u
XMfx mx vox sx gnd sg13_hv_nmos w=4.4u l=0.6u                    ; gm/ID 10 at 13.3 uA
XRsx sx gnd gnd rppd w=1u l=289.92u                               ; 75 kOhm

XMvty vty ib avin avin sg13_hv_pmos w=16.5u l=2u
XMvya vay qy vty avin sg13_hv_pmos w=6.51u l=0.6u
XMvyb voy sy vty avin sg13_hv_pmos w=6.51u l=0.6u
XMvyc vay vay gnd gnd sg13_hv_nmos w=0.99u l=0.6u
XMvyd voy vay gnd gnd sg13_hv_nmos w=0.99u l=0.6u
XMfy my voy sy gnd sg13_hv_nmos w=4.4u l=0.6u
XRsy sy gnd gnd rppd w=1u l=289.92u                               ; 75 kOhm

* INTEGRATORS
* The comparator reads the follower drains, ahead of the lead resistor and the steering switch.
* Their drop makes it see each integrator about 8 ns ahead, which cancels most of its delay.
XRlx mx kx gnd rppd w=1u l=17.14u                                 ; 4.5 kOhm lead
XRly my ky gnd rppd w=1u l=17.14u
XCpa pa avin cap_cmim w=31.62u l=31.62u                            ; 1.5 pF, 1.3 V after 250 ns
XCpb pb avin cap_cmim w=31.62u l=31.62u
XCna na avin cap_cmim w=31.62u l=31.62u
XCnb nb avin cap_cmim w=31.62u l=31.62u
XSpa kx sel_a pa avin sg13_hv_pmos w=4.68u l=0.4u                 ; 2 kOhm
XSpb kx selb pb avin sg13_hv_pmos w=4.68u l=0.4u
XSna ky sel_a na avin sg13_hv_pmos w=4.68u l=0.4u
XSnb ky selb nb avin sg13_hv_pmos w=4.68u l=0.4u
XQpa pa selb avin avin sg13_hv_pmos w=1.87u l=0.4u                ; 5 kOhm
XQna na selb avin avin sg13_hv_pmos w=1.87u l=0.4u
XQpb pb sel_a avin avin sg13_hv_pmos w=1.87u l=0.4u
XQnb nb sel_a avin avin sg13_hv_pmos w=1.87u l=0.4u

* RETURN COMPARATOR
XRtc c2t gnd gnd rhigh w=0.5u l=101.36u                           ; 6 uA tail at 1.8 V
XMc2a c2x my c2t gnd sg13_hv_nmos w=1.62u l=0.6u                  ; gm/ID 12
XMc2b o2 mx c2t gnd sg13_hv_nmos w=1.62u l=0.6u
XMc2c c2x c2x avin avin sg13_hv_pmos w=2.26u l=0.6u
XMc2d o2 c2x avin avin sg13_hv_pmos w=2.26u l=0.6u
XMc2e ret o2 avin avin sg13_hv_pmos w=2u l=0.4u                   ; drives the timer gate and wire
XRret ret gnd gnd rhigh w=0.5u l=338.13u                          ; 1 MOhm holds ret low

* RESET IN CHARGE
XMro o2 hsb avin avin sg13_hv_pmos w=0.95u l=0.4u
XMrr ret hs_a gnd gnd sg13_hv_nmos w=0.28u l=0.45u

* ZERO-CURRENT COMPARATOR
* A common-gate stage from lx_k. It is autozeroed while hs_a is high, with its source on ground
* and its drain on its gate, and then compares lx_k with ground by the stored gate voltage.
* 30 uA brings zo back from its dead-time clamp before a crossing 25 ns after CHARGE.
XMz zo zg zs gnd sg13_hv_nmos w=16.2u l=0.6u                      ; gm/ID 12 at 30 uA
XMzl zo ib avin avin sg13_hv_pmos w=39.05u l=1u ng=4
XSz1 zo hs_a zg gnd sg13_hv_nmos w=0.56u l=0.45u
XSz0 zg hsb zg gnd sg13_hv_nmos w=0.42u l=0.45u                   ; dummy, 3/4 of XSz1 for the least offset
XSz2 zs hs_a gnd gnd sg13_hv_nmos w=0.94u l=0.45u                 ; 1.5 kOhm, equal to XSz3
XSz3 zs hsb lx_k gnd sg13_hv_nmos w=0.94u l=0.45u
XCz zg gnd cap_cmim w=14.14u l=14.14u                              ; 0.3 pF
* zo follows lx_k to -0.7 V in the dead time, where XSz1 would drain the stored gate. The
* Schottky holds zo above about -0.4 V.
XDz gnd zo gnd schottky_nbl1 nx=4

* ARMING
* The comparator may fire only after zo has been seen below its gate, that is once lx_k has
* fallen after CHARGE. LX stays high for the driver delay after hs_a falls.
XMzd armb zg zo gnd sg13_hv_nmos w=0.28u l=0.45u
XRza avin armb gnd rhigh w=0.5u l=338.13u                         ; 1 MOhm
XMas arm armb avin avin sg13_hv_pmos w=0.95u l=0.4u
XMar arm hs_a gnd gnd sg13_hv_nmos w=0.28u l=0.45u

* FIRE INTO THE RETURN COMPARATOR
XMfa o2 arm fz gnd sg13_hv_nmos w=0.28u l=2u                      ; limits o2 pull-down to tens of uA
XMfz fz zo gnd gnd sg13_hv_nmos w=2.97u l=0.6u                    ; 5.5 uA at the autozero gate voltage
.ends retdet
