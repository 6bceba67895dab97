* SUPPLIES AND BIAS
Vavin avin 0 {vdd}
Xbias avin 0 avin avin avin avin avin ib_ls1 ib_ls2 avin avin bias

* CORE RAIL
Vc1 vc1s 0 1.2
Rc1 vc1s vc1 5m
Iload1 vo1 0 10m
Cvo1 vo1 0 100n
Xs1 avin 0 vc1 vo1 ib_ls1 isen1 lsense
Vi1 vi1 0 0.8
Ri1 vi1 isen1 1k

* IO RAIL
Vc2 vc2s 0 1.8
Rc2 vc2s vc2 5m
Iload2 vo2 0 10m
Cvo2 vo2 0 100n
Xs2 avin 0 vc2 vo2 ib_ls2 isen2 lsense
Vi2 vi2 0 0.8
Ri2 vi2 isen2 1k

* The output sinks I_SEN from the timer's input level (0.8 V behind 1 kOhm), so the
* sensed current is the current out of Vi1 and Vi2.
.control
dc Iload1 0.01 0.06 0.05
meas dc core_isen_low find i(vi1) at=0.01
meas dc core_isen_high find i(vi1) at=0.06
let core_drop = v(vc1) - v(vo1)
meas dc core_drop_low find core_drop at=0.01
meas dc core_drop_high find core_drop at=0.06
let core_isen_low = -core_isen_low
let core_isen_high = -core_isen_high
echo "load_low = 0.01"
echo "load_high = 0.06"
echo "core_isen_low = $&core_isen_low"
echo "core_isen_high = $&core_isen_high"
echo "core_drop_low = $&core_drop_low"
echo "core_drop_high = $&core_drop_high"
dc Iload2 0.01 0.06 0.05
meas dc io_isen_low find i(vi2) at=0.01
meas dc io_isen_high find i(vi2) at=0.06
let io_drop = v(vc2) - v(vo2)
meas dc io_drop_low find io_drop at=0.01
meas dc io_drop_high find io_drop at=0.06
let io_isen_low = -io_isen_low
let io_isen_high = -io_isen_high
echo "io_isen_low = $&io_isen_low"
echo "io_isen_high = $&io_isen_high"
echo "io_drop_low = $&io_drop_low"
echo "io_drop_high = $&io_drop_high"
.endc
