* Two-stage Miller error amplifier, PMOS inputs
.subckt ea avin gnd vref inn out ib

* VREF FILTER
XRf vref vref_f gnd rhigh w=0.5u l=73.53u                 ; 200 kOhm
XCf vref_f gnd cap_cmim w=57.74u l=57.74u                 ; 5 pF, 1 us against switching kickback

* BIAS
XMbias ib ib avin avin sg13_hv_pmos w=27.5u l=2u ng=3      ; 10 uA at gm/ID 8
XMtail tail ib avin avin sg13_hv_pmos w=27.5u l=2u ng=3    ; 10 uA tail

* INPUT STAGE
XM1 d1 inn tail tail sg13_hv_pmos w=77.75u l=2u ng=8      ; gm/ID 15, 155 um2 for 0.5 mV offset sigma
XM2 d2 vref_f tail tail sg13_hv_pmos w=77.75u l=2u ng=8
XM3 d1 d1 gnd gnd sg13_hv_nmos w=8.68u l=4u                ; gm/ID 8 mirror load, long for offset
XM4 d2 d1 gnd gnd sg13_hv_nmos w=8.68u l=4u

* OUTPUT STAGE
XM5 out d2 gnd gnd sg13_hv_nmos w=52.08u l=4u ng=6         ; load current density at 30 uA
XM6 out ib avin avin sg13_hv_pmos w=82.5u l=2u ng=9        ; 30 uA
XCc d2 out cap_cmim w=36.51u l=36.51u                      ; 2 pF Miller capacitor
.ends ea
