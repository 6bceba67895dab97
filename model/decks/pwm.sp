* SUPPLIES AND BIAS
Vavin avin 0 {vdd}
Vvddl vddl 0 1.2
Xbias avin 0 avin avin ib_pwm avin avin avin avin avin avin bias

* ERROR AMPLIFIER OUTPUTS
.param vc_a=0.8 vc_b=1.0
Vvc1 vc1d 0 {vc_a}
Rvc1 vc1d vc1 2k
Cvc1 vc1 0 2p
Vvc2 vc2d 0 {vc_b}
Rvc2 vc2d vc2 2k
Cvc2 vc2 0 2p

* SLOT SELECT FROM THE SEQUENCER
* sel_b rises at 100 ns (channel B slot) and falls at 350 ns (channel A slot).
Vsel sel_step 0 pwl(0 1.2 100n 1.2 100.2n 0 350n 0 350.2n 1.2)
Xsel_drive sel_b sel_step vddl 0 sg13g2_inv_1
Xup_sel sel_b sel_a vddl avin 0 lvl_up
Cw_sel sel_a 0 30f

* SENSE VOLTAGE
* The comparator trips with V_SENSE about 0.35 V under the selected V_C (its pedestal). In each
* slot, 40 ns after its edge, V_SENSE climbs from 0.5 to 0.2 V under V_C at the slope of a CHARGE
* at 3 V/A and 1.3 V/us of ramp, holds, and falls back, so the crossing lies inside the climb for
* any pedestal from 0.2 to 0.5 V.
.param slope_a={3 * (vdd - 1.2) / 2.2u + 1.3e6}
.param slope_b={3 * (vdd - 1.8) / 2.2u + 1.3e6}
.param rise_a={0.3 / slope_a} rise_b={0.3 / slope_b}
Vvs vsd 0 pwl(0 0.1 140n 0.1 141n {vc_b - 0.5} 150n {vc_b - 0.5} {150n + rise_b} {vc_b - 0.2}
+ 250n {vc_b - 0.2} 251n 0.1 390n 0.1 391n {vc_a - 0.5} 400n {vc_a - 0.5} {400n + rise_a} {vc_a - 0.2}
+ 500n {vc_a - 0.2} 501n 0.1)
Rvs vsd vsense 1k
Cvs vsense 0 150f

* DUT
Xpwm avin 0 vsense vc1 vc2 sel_a ib_pwm trip armed pwm_cmp

* LEVEL SHIFTERS INTO THE SEQUENCER
Xdn_trip trip trip_l avin vddl 0 lvl_dn
Xdn_armed armed armed_l avin vddl 0 lvl_dn
Xin_trip trip_b trip_l vddl 0 sg13g2_inv_1
Xin_armed armed_b armed_l vddl 0 sg13g2_inv_1
Cw_trip trip_l 0 30f
Cw_armed armed_l 0 30f

.option method=gear reltol=1e-4
.control
* static trip point against V_C1, which the mux passes at time zero
dc Vvs 0 1 1m
let half_dc = v(avin)[0] / 2
meas dc vs_trip find v(vsense) when v(trip)=$&half_dc rise=1
meas dc vc_trip find v(vc1) when v(trip)=$&half_dc rise=1
let comparator_shift = vc_trip - vs_trip
echo "comparator_shift = $&comparator_shift"
set shift = "$&comparator_shift"

save v(avin) v(sel_a) v(armed) v(trip) v(trip_l) v(armed_l) v(vsense) v(vc1) v(vc2)
tran 0.5n 560n
let half = v(avin)[0] / 2
meas tran sel_rise when v(sel_a)=$&half rise=1
meas tran sel_fall when v(sel_a)=$&half fall=1
meas tran armed_after_rise when v(armed)=$&half rise=1 td=$&sel_rise
meas tran armed_after_fall when v(armed)=$&half rise=1 td=$&sel_fall
meas tran vc_b_level find v(vc2) at=200n
meas tran vc_a_level find v(vc1) at=450n
let threshold_b = vc_b_level - $shift
let threshold_a = vc_a_level - $shift
meas tran cross_b when v(vsense)=$&threshold_b rise=1 td=140n
meas tran cross_a when v(vsense)=$&threshold_a rise=1 td=390n
meas tran trip_b when v(trip)=$&half rise=1 td=140n
meas tran trip_a when v(trip)=$&half rise=1 td=390n
meas tran trip_l_b when v(trip_l)=0.6 rise=1 td=140n
meas tran trip_fall when v(trip)=$&half fall=1 td=250n
meas tran trip_l_fall when v(trip_l)=0.6 fall=1 td=250n
meas tran armed_l_rise when v(armed_l)=0.6 rise=1 td=$&sel_rise
echo "sel_rise = $&sel_rise"
echo "sel_fall = $&sel_fall"
echo "armed_after_rise = $&armed_after_rise"
echo "armed_after_fall = $&armed_after_fall"
echo "cross_b = $&cross_b"
echo "cross_a = $&cross_a"
echo "trip_b = $&trip_b"
echo "trip_a = $&trip_a"
echo "trip_l_b = $&trip_l_b"
echo "trip_fall = $&trip_fall"
echo "trip_l_fall = $&trip_l_fall"
echo "armed_l_rise = $&armed_l_rise"
.endc
