* lsense_mismatch: load-sense gain of both rails at 10 and 60 mA, DC, over mismatch seeds
Vavin avin 0 {vdd}

* CORE RAIL
Vc1 vc1s 0 1.2
Rc1 vc1s vc1 5m
Iload1 vo1 0 10m
Xs1 avin 0 vc1 vo1 ib1 isen1 lsense
Ib1 ib1 0 10u
Vi1 vi1 0 0.8
Ri1 vi1 isen1 1k

* IO RAIL
Vc2 vc2s 0 1.8
Rc2 vc2s vc2 5m
Iload2 vo2 0 10m
Xs2 avin 0 vc2 vo2 ib2 isen2 lsense
Ib2 ib2 0 10u
Vi2 vi2 0 0.8
Ri2 vi2 isen2 1k

.control
* LOAD POINTS
op
let core_10 = -i(Vi1)
let io_10 = -i(Vi2)
alter Iload1 dc = 60m
alter Iload2 dc = 60m
op
let core_60 = -i(Vi1)
let io_60 = -i(Vi2)

* ERROR AGAINST I_LOAD x R_SEN / R_C
* Each load is read from its own plot by name, so a second operating point that left no plot
* stops the run here instead of repeating the 10 mA currents.
let ls_core_err_10_pct = 100 * (op1.core_10 / 1.25u - 1)
let ls_core_err_60_pct = 100 * (op2.core_60 / 7.5u - 1)
let ls_io_err_10_pct = 100 * (op1.io_10 / 1.25u - 1)
let ls_io_err_60_pct = 100 * (op2.io_60 / 7.5u - 1)
let errors = vector(4)
let errors[0] = ls_core_err_10_pct
let errors[1] = ls_core_err_60_pct
let errors[2] = ls_io_err_10_pct
let errors[3] = ls_io_err_60_pct
let ls_err_pct = vecmax(abs(errors))

echo "ls_core_err_10_pct = $&ls_core_err_10_pct"
echo "ls_core_err_60_pct = $&ls_core_err_60_pct"
echo "ls_io_err_10_pct = $&ls_io_err_10_pct"
echo "ls_io_err_60_pct = $&ls_io_err_60_pct"
echo "ls_err_pct = $&ls_err_pct"
.endc
.end
