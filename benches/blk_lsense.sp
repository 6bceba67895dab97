* lsense block bench: both rails, load from 10 to 60 mA
Vavin avin 0 {vdd}

* CORE RAIL
Vc1 vc1s 0 1.2
Rc1 vc1s vc1 5m
Iload1 vo1 0 pwl(0 10m 10u 10m 10.1u 60m)
Xs1 avin 0 vc1 vo1 ib1 isen1 lsense
Ib1 ib1 0 10u
Vi1 vi1 0 0.8
Ri1 vi1 isen1 1k

* IO RAIL
Vc2 vc2s 0 1.8
Rc2 vc2s vc2 5m
Iload2 vo2 0 pwl(0 10m 10u 10m 10.1u 60m)
Xs2 avin 0 vc2 vo2 ib2 isen2 lsense
Ib2 ib2 0 10u
Vi2 vi2 0 0.8
Ri2 vi2 isen2 1k

.option method=gear reltol=1e-4
.control
save i(Vavin) i(Vi1) i(Vi2) v(xs1.gate) v(xs2.gate)
tran 10n 20u
meas tran i1_10 avg i(Vi1) from=8u to=10u
meas tran i1_60 avg i(Vi1) from=18u to=20u
meas tran i2_10 avg i(Vi2) from=8u to=10u
meas tran i2_60 avg i(Vi2) from=18u to=20u
meas tran iav avg i(Vavin) from=18u to=20u
meas tran t1 when i(Vi1)=-6.75u fall=1
let isen_ua_10ma = -i1_10 * 1e6
let isen_ua_60ma = -i1_60 * 1e6
let isen_io_ua_10ma = -i2_10 * 1e6
let isen_io_ua_60ma = -i2_60 * 1e6
let gain_err_pct = 100 * (-i1_60 / 7.5u - 1)
let gain_err_io_pct = 100 * (-i2_60 / 7.5u - 1)
let slope_err_pct = 100 * ((i1_10 - i1_60) / 6.25u - 1)
let slope_err_io_pct = 100 * ((i2_10 - i2_60) / 6.25u - 1)
let iavin_ua = -iav * 1e6 / 2
let tsettle_ns = (t1 - 10u) * 1e9
echo "isen_ua_10ma = $&isen_ua_10ma"
echo "isen_ua_60ma = $&isen_ua_60ma"
echo "isen_io_ua_10ma = $&isen_io_ua_10ma"
echo "isen_io_ua_60ma = $&isen_io_ua_60ma"
echo "gain_err_pct = $&gain_err_pct"
echo "gain_err_io_pct = $&gain_err_io_pct"
echo "slope_err_pct = $&slope_err_pct"
echo "slope_err_io_pct = $&slope_err_io_pct"
echo "iavin_ua = $&iavin_ua"
echo "tsettle_ns = $&tsettle_ns"
.endc
.end
