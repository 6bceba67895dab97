blk_pwm: PWM comparator delay and leading-edge blanking

* SUPPLIES
Vavin avin 0 {vdd}
Ib ib 0 10u

* ERROR AMPLIFIER OUTPUTS
Vvc1 vc1d 0 0.6
Rvc1 vc1d vc1 2k
Cvc1 vc1 0 2p
Vvc2 vc2d 0 1.2
Rvc2 vc2d vc2 2k
Cvc2 vc2 0 2p

* CLOCK SLOT SELECT
Vsel seld 0 pwl(0 0 100n 0 100.5n {vdd} 300n {vdd} 300.5n 0)
Rsel seld sel_a 1k

* SENSE VOLTAGE
* Steps from 100 mV under the comparator's threshold for the selected V_C to 20 mV over it,
* once in each slot. The threshold sits about 0.35 V under V_C (the pedestal of the input pair);
* the DC sweep below finds it, and the transient is set up from it.
.param shift=0.3
.param lo1={0.6 - shift - 0.1} hi1={0.6 - shift + 0.02} lo2={1.2 - shift - 0.1} hi2={1.2 - shift + 0.02}
Vvs vsd 0 pwl(0 {lo1} 50n {lo1} 50.5n {hi1} 80n {hi1} 80.5n {lo1} 200n {lo1} 200.1n {lo2} 250n {lo2}
+ 250.5n {hi2} 280n {hi2} 280.5n {lo2} 400n {lo2} 400.1n {lo1} 450n {lo1} 450.5n {hi1} 480n {hi1} 480.5n {lo1})
Rvs vsd vsense 1k
Cvs vsense 0 100f

* DUT
xdut avin 0 vsense vc1 vc2 sel_a ib trip armed pwm_cmp
Ctrip trip 0 20f
Carmed armed 0 20f

.option method=gear reltol=1e-4
.control
* static threshold against V_C1
dc Vvs 0 0.6 1m
meas dc vs_trip find v(vsense) when v(trip)=1.65 rise=1
let shift = 0.6 - vs_trip
let shift_mv = shift * 1e3
echo "shift_mv = $&shift_mv"
let vth2 = vs_trip + 0.6
set vth1 = "$&vs_trip"
set vth2 = "$&vth2"
alterparam shift = $&shift
reset

tran 0.05n 500n
meas tran tin1 when v(vsense)=$vth1 rise=1
meas tran tout1 when v(trip)=1.65 rise=1
meas tran tin2 when v(vsense)=$vth2 rise=1
meas tran tout2 when v(trip)=1.65 rise=2
meas tran tin3 when v(vsense)=$vth1 rise=3
meas tran tout3 when v(trip)=1.65 rise=4
let tpd1 = (tout1 - tin1) * 1e9
let tpd2 = (tout2 - tin2) * 1e9
let tpd3 = (tout3 - tin3) * 1e9
let tpd = max(max(tpd1, tpd2), tpd3)
echo "tpd_cmp_ns = $&tpd"
echo "tpd_sel_low_ns = $&tpd1"
echo "tpd_sel_high_ns = $&tpd2"
meas tran tsr when v(sel_a)=1.65 rise=1
meas tran tar when v(armed)=1.65 fall=1
meas tran tab when v(armed)=1.65 rise=1
meas tran tsf when v(sel_a)=1.65 fall=1
meas tran taf when v(armed)=1.65 fall=2
meas tran tag when v(armed)=1.65 rise=2
let blank_rise = (tab - tar) * 1e9
let blank_fall = (tag - taf) * 1e9
let blank = min(blank_rise, blank_fall)
let blank_max = max(blank_rise, blank_fall)
let react = max(tar - tsr, taf - tsf) * 1e9
echo "blank_ns = $&blank"
echo "blank_max_ns = $&blank_max"
echo "blank_rise_ns = $&blank_rise"
echo "blank_fall_ns = $&blank_fall"
echo "armed_fall_ns = $&react"
meas tran iavin avg i(Vavin) from=10n to=90n
let iavin_ua = -iavin * 1e6
echo "iavin_ua = $&iavin_ua"
.endc
.end
