* mismatch: DC level of each rail from its error amplifier and divider in a closed loop
Vavin avin 0 {vdd}
Vref vref0 0 0.6
Rvref vref0 vref 200
Ib1 ib1 0 10u
Ib2 ib2 0 10u

* CORE RAIL
xea1 avin 0 vref inn1 vc1 ib1 ea
xfb1 vo1 inn1 vc1 0 fb_core
Cw1 vc1 0 50f

* IO RAIL
xea2 avin 0 vref inn2 vc2 ib2 ea
xfb2 vo2 inn2 vc2 0 fb_io
Cw2 vc2 0 50f

* FOLLOWERS
* V_C sets a drain current that a PMOS mirror returns into the rail, as the converter turns
* V_C into inductor current. The loop gain leaves the follower's own mismatch at the
* microvolt level, so VO carries only the amplifier and divider errors.
xmg1 d1 vc1 s1 0 sg13_hv_nmos w=10u l=1u
rs1 s1 0 2k
xmpa1 d1 d1 avin avin sg13_hv_pmos w=20u l=1u
xmpb1 vo1 d1 avin avin sg13_hv_pmos w=20u l=1u
rload1 vo1 0 12k
xmg2 d2 vc2 s2 0 sg13_hv_nmos w=10u l=1u
rs2 s2 0 2k
xmpa2 d2 d2 avin avin sg13_hv_pmos w=20u l=1u
xmpb2 vo2 d2 avin avin sg13_hv_pmos w=20u l=1u
rload2 vo2 0 18k

.control
op
let vo1_err_pct = (v(vo1) / 1.2 - 1) * 100
let vo2_err_pct = (v(vo2) / 1.8 - 1) * 100
let ea1_offset_mv = (v(inn1) - v(xea1.vref_f)) * 1e3
let ea2_offset_mv = (v(inn2) - v(xea2.vref_f)) * 1e3
let div1_err_pct = (v(inn1) / v(vo1) * 2 - 1) * 100
let div2_err_pct = (v(inn2) / v(vo2) * 3 - 1) * 100
echo "vo1_err_pct = $&vo1_err_pct"
echo "vo2_err_pct = $&vo2_err_pct"
echo "ea1_offset_mv = $&ea1_offset_mv"
echo "ea2_offset_mv = $&ea2_offset_mv"
echo "div1_err_pct = $&div1_err_pct"
echo "div2_err_pct = $&div2_err_pct"
echo "vc1_v = $&v(vc1)"
echo "vc2_v = $&v(vc2)"
.endc
.end
