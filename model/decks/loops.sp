* SUPPLIES, BIAS AND REFERENCE
Vavin avin 0 {vdd}
Xbias avin 0 avin avin ib_pwm ib_ea1 ib_ea2 avin avin avin avin bias
Vref vref_src 0 0.6
Rvref vref_src vref 200

* OPEN-LOOP AMPLIFIER
* A 1 TH choke closes the loop at DC only and puts the output at 0.8 V, and 1 F carries the AC
* drive to inn. The output sees the type-II network of a second fb_core copy, whose inn is at
* AC ground, and the comparator's V_C input with its channel selected.
Xea avin 0 vref inn out ib_ea1 ea
Lservo out servo 1t
Vservo servo inn 0.2
Cdrive inn drive 1
Vdrive drive 0 dc 0 ac 1
Xfb_load vo_load inn_load out 0 fb_core
Vvo_load vo_load 0 1.2
Vinn_load inn_load 0 0.6
Xpwm avin 0 vsense out idle 0 ib_pwm trip armed pwm_cmp
Vvsense vsense 0 1.1
Vidle idle 0 0.8
Cw_out out 0 50f

* OUTPUT SWING
Xea_swing avin 0 vref inn_swing out_swing ib_ea2 ea
Vinn_swing inn_swing 0 0.6
Xfb_swing vo_swing inn_swing_fb out_swing 0 fb_core
Vvo_swing vo_swing 0 1.2
Vinn_swing_fb inn_swing_fb 0 0.6

* DIVIDERS
* inn left open, so it sits at the divided rail; out held at the amplifier's working level
Xfb_core vo_core inn_core out_core 0 fb_core
Vvo_core vo_core 0 1.2
Vout_core out_core 0 0.8
Xfb_io vo_io inn_io out_io 0 fb_io
Vvo_io vo_io 0 1.8
Vout_io out_io 0 0.8

* TYPE-II NETWORK
* inn held, out driven: the current is the admittance of Rz with Cz, and Cp
Xfb_net vo_net inn_net out_net 0 fb_core
Vvo_net vo_net 0 1.2
Vinn_net inn_net 0 0.6
Vout_net out_net 0 dc 0.8 ac 1

.control
set wr_singlescale
set wr_vecnames
op
let ea_offset = v(inn) - v(vref)
let ea_out = v(out)
let core_inn = v(inn_core)
let core_current = -i(vvo_core)
let io_inn = v(inn_io)
let io_current = -i(vvo_io)
echo "ea_offset = $&ea_offset"
echo "ea_out = $&ea_out"
echo "fb_core_vo = 1.2"
echo "fb_core_inn = $&core_inn"
echo "fb_core_current = $&core_current"
echo "fb_io_vo = 1.8"
echo "fb_io_inn = $&io_inn"
echo "fb_io_current = $&io_current"

ac dec 10 0.1 1g
let net_current = -i(vout_net)
wrdata loops_ac.txt v(out) net_current

* output limits 50 mV either side of VREF
dc Vinn_swing 0.55 0.65 0.1
meas dc ea_out_high find v(out_swing) at=0.55
meas dc ea_out_low find v(out_swing) at=0.65
echo "ea_out_high = $&ea_out_high"
echo "ea_out_low = $&ea_out_low"
.endc
