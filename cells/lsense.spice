* Load-current sense, isen sinks I_LOAD x R_SEN / R_C
.subckt lsense avin gnd vc vo ib isen

* SENSE RESISTORS
XRsen vc vo gnd rsil w=316u l=10u                          ; 0.25 Ohm, 15 mV at 60 mA
XRc vc x gnd rsil w=1u l=287.26u                           ; 2 kOhm for 7.5 uA at 60 mA

* BIAS
XMbias ib ib avin avin sg13_hv_pmos w=27.5u l=2u ng=3      ; gm/ID 8 at 10 uA
XMtail tail ib avin avin sg13_hv_pmos w=22u l=2u ng=3           ; 8 uA tail

* AMPLIFIER
XMinx gate x tail tail sg13_hv_pmos w=256.83u l=4u ng=26   ; gm/ID 18, 0.3 mV offset from its area
XMino dio vo tail tail sg13_hv_pmos w=256.83u l=4u ng=26
XMldo dio dio so gnd sg13_hv_nmos w=12.55u l=4u             ; gm/ID 10 load
XMldx gate dio sx gnd sg13_hv_nmos w=12.55u l=4u
XRdo so gnd gnd rhigh w=2u l=36.76u                      ; 25 kOhm degeneration
XRdx sx gnd gnd rhigh w=2u l=36.76u
XCc gate gnd cap_cmim w=11.55u l=11.55u                    ; 0.2 pF

* SENSE DEVICE AND OUTPUT MIRROR
* The sense PMOS sits in its own n-well tied to x, so its threshold does not rise with the rail.
XMsen mir gate x x sg13_hv_pmos w=67.73u l=0.4u ng=7         ; gm/ID 20, low VSG for the 1.2 V rail
XMdio mir mir gnd gnd sg13_hv_nmos w=23.54u l=4u ng=3      ; gm/ID 10 at 7.5 uA
XMout isen mir gnd gnd sg13_hv_nmos w=23.54u l=4u ng=3
.ends lsense
