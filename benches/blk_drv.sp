* power stage and gate drivers, dead times at 150 mA
.option method=gear reltol=1e-4
vpvin pvin 0 {vdd}
xdrv pvin 0 hs_p ls_p gp gn drv_hsls
xout pvin 0 sw_a sw_b fw ga gb gf drv_out
xpwr pvin 0 lx y vc1 vc2 gp gn ga gb gf pvin_k lx_k y_k pwr_stage
vc1 vc1 0 1.2
vc2 vc2 0 1.8
* inductor current stands in as a current source from LX to Y
il lx y dc 150m
* sequencer-like inputs through 50 ohm with 1 ns edges
vhs hs0 0 pulse(0 {vdd} 10n 1n 1n 60n 250n)
vls ls0 0 pulse({vdd} 0 10n 1n 1n 60n 250n)
vsa sa0 0 pulse({vdd} 0 200n 1n 1n 250n 500n)
vsb sb0 0 pulse(0 {vdd} 200n 1n 1n 250n 500n)
vfw fw0 0 0
rhs hs0 hs_p 50
rls ls0 ls_p 50
rsa sa0 sw_a 50
rsb sb0 sw_b 50
rfw fw0 fw 50
.tran 0.05n 500n
.control
run
meas tran t_gp_fall trig v(hs_p) val=1.65 rise=1 targ v(gp) val=1.65 fall=1
meas tran t_gn_rise trig v(ls_p) val=1.65 rise=1 targ v(gn) val=1.65 rise=1
meas tran t_gb_fall trig v(sw_b) val=1.65 rise=1 targ v(gb) val=1.65 fall=1
meas tran lx_min min v(lx) from=0 to=500n
meas tran y_min min v(y) from=0 to=500n
meas tran lx_max max v(lx) from=0 to=500n
let t_gp_fall_ns = t_gp_fall * 1e9
let t_gn_rise_ns = t_gn_rise * 1e9
let t_gb_fall_ns = t_gb_fall * 1e9
echo "t_gp_fall_ns = $&t_gp_fall_ns"
echo "t_gn_rise_ns = $&t_gn_rise_ns"
echo "t_gb_fall_ns = $&t_gb_fall_ns"
echo "lx_min_v = $&lx_min"
echo "y_min_v = $&y_min"

* DEAD TIMES
* Taken at the switch nodes: LX sits below -0.25 V and Y above VC2 + 0.2 V only while both
* switches of that side are off, so an overlap leaves no dip and the measure fails.
meas tran lx_mn_mp_start when v(lx)=-0.25 fall=1 td=5n
meas tran lx_mn_mp_end when v(lx)=-0.25 rise=1 td=5n
meas tran lx_mp_mn_start when v(lx)=-0.25 fall=1 td=65n
meas tran lx_mp_mn_end when v(lx)=-0.25 rise=1 td=65n
meas tran y_ma_mb_start when v(y)=2.0 rise=1 td=195n
meas tran y_ma_mb_end when v(y)=2.0 fall=1 td=195n
meas tran y_mb_ma_start when v(y)=2.0 rise=1 td=445n
meas tran y_mb_ma_end when v(y)=2.0 fall=1 td=445n
let dead_lx_mn_mp_ns = (lx_mn_mp_end - lx_mn_mp_start) * 1e9
let dead_lx_mp_mn_ns = (lx_mp_mn_end - lx_mp_mn_start) * 1e9
let dead_y_ma_mb_ns = (y_ma_mb_end - y_ma_mb_start) * 1e9
let dead_y_mb_ma_ns = (y_mb_ma_end - y_mb_ma_start) * 1e9
echo "dead_lx_mn_mp_ns = $&dead_lx_mn_mp_ns"
echo "dead_lx_mp_mn_ns = $&dead_lx_mp_mn_ns"
echo "dead_y_ma_mb_ns = $&dead_y_ma_mb_ns"
echo "dead_y_mb_ma_ns = $&dead_y_mb_ma_ns"

* SHOOT-THROUGH
meas tran ipvin_min min i(vpvin) from=0 to=500n
meas tran ivc1_min min i(vc1) from=0 to=500n
meas tran ivc2_min min i(vc2) from=0 to=500n
let ipvin_peak_a = -ipvin_min
let ivc1_back_a = -ivc1_min
let ivc2_back_a = -ivc2_min
echo "ipvin_peak_a = $&ipvin_peak_a"
echo "ivc1_back_a = $&ivc1_back_a"
echo "ivc2_back_a = $&ivc2_back_a"
.endc
.end
