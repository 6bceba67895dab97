* Volt-second return detector, one integrator pair a slot
.subckt retdet avin gnd pvin lx_k y_k vc1 vc2 sel_a hs_a ib ret

* BIAS
XMbias ib ib avin avin sg13_hv_pmos w=27.5u l=2u ng=3              ; gm/ID 8 at 10 uA
XMnb nbias ib avin avin sg13_hv_pmos w=5.5u l=2u             ; 2 uA into the NMOS bias
XMnd nbias nbias gnd gnd sg13_hv_nmos w=1.64u l=2u

* CONTROL INVERTERS
XMsn selb sel_a gnd gnd sg13_hv_nmos w=0.28u l=0.45u
XMsp selb sel_a avin avin sg13_hv_pmos w=0.95u l=0.4u
XMhn hsb hs_a gnd gnd sg13_hv_nmos w=0.28u l=0.45u
XMhp hsb hs_a avin avin sg13_hv_pmos w=0.95u l=0.4u

* RETURN DETECTOR INPUTS
* Each input is divided by four and turned into a current by a follower on R_VI.
* PVIN charges its integrator only during CHARGE, VCk discharges its own for the
* whole slot.
XRtp pvin qp gnd rhigh w=0.5u l=110.29u                           ; 300 kOhm
XRbp qp gnd gnd rhigh w=0.5u l=36.76u                            ; 100 kOhm
XMvtp vtp ib avin avin sg13_hv_pmos w=2.75u l=2u              ; 1 uA
XMvpa vap qp vtp avin sg13_hv_pmos w=16.11u l=4u               ; gm/ID 15
XMvpb vop sp vtp avin sg13_hv_pmos w=16.11u l=4u
XMvpc vap vap gnd gnd sg13_hv_nmos w=5.13u l=4u
XMvpd vop vap gnd gnd sg13_hv_nmos w=5.13u l=4u
XCvp vop gnd cap_cmim w=8.16u l=8.16u                            ; 0.1 pF
XMfp ip vop sp gnd sg13_hv_nmos w=7.39u l=1u                  ; gm/ID 15 at 3.6 uA
XRsp sp gnd gnd rhigh w=0.5u l=91.91u                            ; 250 kOhm

XRt1 vc1 q1 gnd rhigh w=0.5u l=110.29u
XRb1 q1 gnd gnd rhigh w=0.5u l=36.76u
XMvt1 vt1 ib avin avin sg13_hv_pmos w=2.75u l=2u
XMv1a va1 q1 vt1 avin sg13_hv_pmos w=16.11u l=4u
XMv1b vo1 s1 vt1 avin sg13_hv_pmos w=16.11u l=4u
XMv1c va1 va1 gnd gnd sg13_hv_nmos w=5.13u l=4u
XMv1d vo1 va1 gnd gnd sg13_hv_nmos w=5.13u l=4u
XCv1 vo1 gnd cap_cmim w=8.16u l=8.16u
XMf1 na vo1 s1 gnd sg13_hv_nmos w=7.39u l=1u
XRs1 s1 gnd gnd rhigh w=0.5u l=91.91u

XRt2 vc2 q2 gnd rhigh w=0.5u l=110.29u
XRb2 q2 gnd gnd rhigh w=0.5u l=36.76u
XMvt2 vt2 ib avin avin sg13_hv_pmos w=2.75u l=2u
XMv2a va2 q2 vt2 avin sg13_hv_pmos w=16.11u l=4u
XMv2b vo2 s2 vt2 avin sg13_hv_pmos w=16.11u l=4u
XMv2c va2 va2 gnd gnd sg13_hv_nmos w=5.13u l=4u
XMv2d vo2 va2 gnd gnd sg13_hv_nmos w=5.13u l=4u
XCv2 vo2 gnd cap_cmim w=8.16u l=8.16u
XMf2 nb vo2 s2 gnd sg13_hv_nmos w=7.39u l=1u
XRs2 s2 gnd gnd rhigh w=0.5u l=91.91u

* INTEGRATORS
* One pair a slot, each held at AVIN through the other slot.
XCpa pa avin cap_cmim w=16.33u l=16.33u                            ; 0.4 pF each
XCna na avin cap_cmim w=16.33u l=16.33u
XCpb pb avin cap_cmim w=16.33u l=16.33u
XCnb nb avin cap_cmim w=16.33u l=16.33u
XSqd ip hs_a avin avin sg13_hv_pmos w=0.94u l=0.4u
XSqm ip hsb m avin sg13_hv_pmos w=0.94u l=0.4u
XSma m sel_a pa avin sg13_hv_pmos w=0.94u l=0.4u
XSmb m selb pb avin sg13_hv_pmos w=0.94u l=0.4u
XQpa pa selb avin avin sg13_hv_pmos w=1.87u l=0.4u
XQna na selb avin avin sg13_hv_pmos w=1.87u l=0.4u
XQpb pb sel_a avin avin sg13_hv_pmos w=1.87u l=0.4u
XQnb nb sel_a avin avin sg13_hv_pmos w=1.87u l=0.4u
XXna cn sel_a na avin sg13_hv_pmos w=0.94u l=0.4u
XXnb cn selb nb avin sg13_hv_pmos w=0.94u l=0.4u
XXpa cp sel_a pa avin sg13_hv_pmos w=0.94u l=0.4u
XXpb cp selb pb avin sg13_hv_pmos w=0.94u l=0.4u

* RETURN COMPARATOR
XMtc2 c2t nbias gnd gnd sg13_hv_nmos w=2.46u l=2u             ; 3 uA
XMc2a c2x cn c2t gnd sg13_hv_nmos w=3.08u l=1u                ; gm/ID 15
XMc2b o2 cp c2t gnd sg13_hv_nmos w=3.08u l=1u
XMc2c c2x c2x avin avin sg13_hv_pmos w=3.4u l=1u
XMc2d o2 c2x avin avin sg13_hv_pmos w=3.4u l=1u
XMc2e ret o2 avin avin sg13_hv_pmos w=4.53u l=1u              ; load current density
XMlc2 ret nbias gnd gnd sg13_hv_nmos w=1.64u l=2u             ; 2 uA
.ends retdet
