* Self-biased 10 uA reference on rppd and rsil with one sinking branch per consumer
.subckt bias avin gnd ib_isense ib_ramp ib_pwm ib_ea1 ib_ea2 ib_ls1 ib_ls2 ib_timer ib_retdet

* CORE
XP1 n1 n2 avin avin sg13_hv_pmos w=27.5u l=2u ng=3      ; 10 uA at gm/ID 8
XP2 n2 n2 avin avin sg13_hv_pmos w=27.5u l=2u ng=3
XN1 n1 n1 gnd gnd sg13_hv_nmos w=14.74u l=2u            ; 10 uA at gm/ID 10
XN2 n2 n1 s2 gnd sg13_hv_nmos w=58.96u l=2u ng=6        ; 1:4 against XN1
XR s2 s3 gnd rppd w=1u l=22.97u                         ; 60% of the 10 uA degeneration
XRt s3 gnd gnd rsil w=0.5u l=284.43u                    ; 40% in rsil to follow the mobility drift

* START-UP
* XS2 leaks well under 1 uA once the core runs, because XS3 then holds ns low
XS2 ns gnd avin avin sg13_hv_pmos w=0.5u l=20u
XS3 ns n1 gnd gnd sg13_hv_nmos w=2u l=0.45u
XS1 n2 ns gnd gnd sg13_hv_nmos w=2u l=0.45u

* AVIN DECOUPLING
* The bond wire of AVIN rings with the comparator and shifter currents without it.
XCdec avin dec cap_cmim w=258.2u l=258.2u         ; 100 pF
XRdec dec gnd gnd rppd w=130u l=1u                    ; 2 ohm damps the bond wire resonance

* OUTPUTS
XO_isense ib_isense n1 gnd gnd sg13_hv_nmos w=14.74u l=2u
XO_ramp ib_ramp n1 gnd gnd sg13_hv_nmos w=14.74u l=2u
XO_pwm ib_pwm n1 gnd gnd sg13_hv_nmos w=14.74u l=2u
XO_ea1 ib_ea1 n1 gnd gnd sg13_hv_nmos w=14.74u l=2u
XO_ea2 ib_ea2 n1 gnd gnd sg13_hv_nmos w=14.74u l=2u
XO_ls1 ib_ls1 n1 gnd gnd sg13_hv_nmos w=14.74u l=2u
XO_ls2 ib_ls2 n1 gnd gnd sg13_hv_nmos w=14.74u l=2u
XO_timer ib_timer n1 gnd gnd sg13_hv_nmos w=14.74u l=2u
XO_retdet ib_retdet n1 gnd gnd sg13_hv_nmos w=14.74u l=2u
.ends bias
