* Power switches of the single inductor and their route resistance
.subckt pwr_stage pvin gnd lx y vc1 vc2 gp gn ga gb gf pvin_k lx_k

* INPUT SIDE
XMP lx_k gp pvin_k pvin_k sg13_hv_pmos w=14390u l=0.4u ng=1439   ; 0.33 ohm at 3.3 V, gm/ID sizing
XMN lx_k gn gnd_k gnd sg13_hv_nmos w=6110u l=0.45u ng=611        ; 0.23 ohm at 3.3 V, gm/ID sizing

* OUTPUT SIDE
XMA y_k ga vc1_k gnd sg13_hv_nmos w=7820u l=0.45u ng=782         ; 0.33 ohm at Vgs 2.1 V with body effect
XMB y_k gb vc2_k vc2_k sg13_hv_pmos w=18780u l=0.4u ng=1878      ; 0.43 ohm at Vsg 1.8 V, n-well on VC2
* p+ in MB's n-well takes the inductor current from Y in the dead time before MB turns on
XDY y_k vc2_k dpantenna w=100u l=20u
XMF y_k gf gnd_k gnd sg13_hv_nmos w=3130u l=0.45u ng=313         ; freewheel only, 0.45 ohm

* PVIN DECOUPLING
XCdec pvin_k dec cap_cmim w=365.15u l=365.15u        ; 200 pF next to MP and MN
XRdec dec gnd_k gnd rppd w=260u l=1u                  ; 1 ohm damps the bond wire resonance

* PAD PROTECTION
* The kit's ESD diodes also clamp LX and Y during dead times.
Xesd_lx_p pvin lx gnd diodevdd_4kv
Xesd_lx_n pvin lx gnd diodevss_4kv
Xesd_y_p pvin y gnd diodevdd_4kv
Xesd_y_n pvin y gnd diodevss_4kv

* ROUTE ESTIMATES
* Kelvin taps pvin_k and lx_k sit on MP's own source and drain, outside these drops.
Rpvin pvin pvin_k 20m
Rlx lx_k lx 10m
Rgnd gnd_k gnd 10m
Ry y y_k 10m
Rvc1 vc1_k vc1 10m
Rvc2 vc2_k vc2 10m
.ends pwr_stage
