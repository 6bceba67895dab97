* Power switches of the single inductor and their route resistance
.subckt pwr_stage pvin gnd lx y vc1 vc2 gp gn ga gb gf pvin_k lx_k y_k

* INPUT SIDE
XMP lx_k gp pvin_k pvin_k sg13_hv_pmos w=14400u l=0.4u ng=288   ; 0.33 ohm at 3.3 V, gm/ID sizing
XMN lx_k gn gnd_k gnd sg13_hv_nmos w=6150u l=0.45u ng=123        ; 0.23 ohm at 3.3 V, gm/ID sizing

* OUTPUT SIDE
XMA y_k ga vc1_k gnd sg13_hv_nmos w=7850u l=0.45u ng=157         ; 0.33 ohm at Vgs 2.1 V with body effect
XMB y_k gb vc2_k vc2_k sg13_hv_pmos w=18800u l=0.4u ng=376      ; 0.43 ohm at Vsg 1.8 V, n-well on VC2
XMF y_k gf gnd_k gnd sg13_hv_nmos w=3150u l=0.45u ng=63         ; freewheel only, 0.45 ohm

* DEAD-TIME CATCH
* The Schottky arrays take the inductor current in every dead time, well below the switch
* junctions: MB's drain-well junction carries under 1 mA at 0.6 V and MN's body diode a few uA.
XDy y_k vc2_k gnd schottky_nbl1 l=1u w=0.3u Nx=40 Ny=40     ; 0.85 ohm, 0.26 A at 0.6 V, Y to VC2
XDl gnd lx_k gnd schottky_nbl1 l=1u w=0.3u Nx=40 Ny=40      ; the same from GND to LX

* PVIN DECOUPLING
XCdec pvin_k dec cap_cmim w=816.50u l=816.50u        ; 1 nF next to MP and MN
XRdec dec gnd_k gnd rppd w=520u l=1u                  ; 0.5 ohm damps the bond wire resonance

* PAD PROTECTION
Xesd_lx_p pvin lx gnd diodevdd_4kv
Xesd_lx_n pvin lx gnd diodevss_4kv
Xesd_y_p pvin y gnd diodevdd_4kv
Xesd_y_n pvin y gnd diodevss_4kv

* ROUTE ESTIMATES
* Kelvin taps pvin_k and lx_k sit on MP's own source and drain and y_k on the output
* switches' common drain, outside these drops.
Rpvin pvin pvin_k 20m
Rlx lx_k lx 10m
Rgnd gnd_k gnd 10m
Ry y y_k 10m
Rvc1 vc1_k vc1 10m
Rvc2 vc2_k vc2 10m
.ends pwr_stage
