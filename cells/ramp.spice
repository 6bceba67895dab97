.subckt ramp avin gnd hs_a sns_a ib iout

* BIAS AND CHARGE CURRENT
XMB0 ib ib avin avin sg13_hv_pmos w=7.52u l=0.6u          ; gm/ID 8 at 10 uA
XMI chg ib avin avin sg13_hv_pmos w=7.52u l=0.6u           ; 10 uA into C_RAMP
XMSW vc runb chg avin sg13_hv_pmos w=1.02u l=0.4u          ; 5 kOhm, switch sizing
XMR vc runb gnd gnd sg13_hv_nmos w=3.7u l=0.45u            ; 400 Ohm, 1 ns reset of 2 pF
XCR vc gnd cap_cmim w=36.51u l=36.51u                      ; 2 pF, 5 V/us at 10 uA

* LEVEL SHIFT AND TRANSCONDUCTOR
* The PMOS follower lifts the capacitor by about one NMOS threshold, so the output current starts
* rising at the first ns of CHARGE instead of after a threshold's worth of ramp.
XMFB shift ib avin avin sg13_hv_pmos w=1.88u l=0.6u        ; 2.5 uA follower bias
XMF gnd vc shift shift sg13_hv_pmos w=35.54u l=0.6u        ; gm/ID 20 at 2.5 uA, below an NMOS threshold
XMG dn shift src gnd sg13_hv_nmos w=10.32u l=0.45u          ; gm/ID 8 at the ramp peak
XRD src gnd gnd rppd w=1u l=48.75u                            ; sets 1.33 mA/us at iout with the 4x mirror

* OUTPUT MIRROR
XMD dn dn avin avin sg13_hv_pmos w=20.18u l=0.4u           ; gm/ID 6 at the ramp peak
XMO iout dn avin avin sg13_hv_pmos w=80.72u l=0.4u ng=4    ; four unit fingers
XMU dn run avin avin sg13_hv_pmos w=10.16u l=0.4u           ; 500 Ohm, holds the mirror off in reset

* RUN LOGIC
XMAP hsb hs_a avin avin sg13_hv_pmos w=1.02u l=0.4u        ; 5 kOhm gates, switch sizing
XMAN hsb hs_a gnd gnd sg13_hv_nmos w=0.3u l=0.45u
XMPA norm hsb avin avin sg13_hv_pmos w=2.03u l=0.4u
XMPB run sns_a norm avin sg13_hv_pmos w=2.03u l=0.4u
XMNA run hsb gnd gnd sg13_hv_nmos w=0.3u l=0.45u
XMNB run sns_a gnd gnd sg13_hv_nmos w=0.3u l=0.45u
XMRP runb run avin avin sg13_hv_pmos w=1.02u l=0.4u
XMRN runb run gnd gnd sg13_hv_nmos w=0.3u l=0.45u

.ends ramp
