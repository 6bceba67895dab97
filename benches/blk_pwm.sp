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
* Steps from 100 mV under the selected V_C to 20 mV over it, once in each slot.
Vvs vsd 0 pwl(0 0.5 50n 0.5 50.5n 0.62 80n 0.62 80.5n 0.5 200n 0.5 200.1n 1.1 250n 1.1 250.5n 1.22 280n 1.22 280.5n 1.1 400n 1.1 400.1n 0.5 450n 0.5 450.5n 0.62 480n 0.62 480.5n 0.5)
Rvs vsd vsense 1k
Cvs vsense 0 100f

* DUT
xdut avin 0 vsense vc1 vc2 sel_a ib trip armed pwm_cmp
Ctrip trip 0 20f
Carmed armed 0 20f

.option method=gear reltol=1e-4
.control
tran 0.05n 500n
meas tran tin1 when v(vsense)=0.6 rise=1
meas tran tout1 when v(trip)=1.65 rise=1
meas tran tin2 when v(vsense)=1.2 rise=1
meas tran tout2 when v(trip)=1.65 rise=2
meas tran tin3 when v(vsense)=0.6 rise=3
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
