* timer and return detector block bench: I_REF, t_D at 0 and 6 uA of I_SEN, C_DC reset, return times
Vavin1 avin1 0 {vdd}
Vavin2 avin2 0 {vdd}
Vpvin pvin 0 {vdd}
Vref vrs 0 0.6
Rref vrs vref 200
Ib1 ib1 0 10u
Ib2 ib2 0 10u
Ir1 ir1 0 10u
Ir2 ir2 0 10u

* SLOT TIMING
* sel_a low is channel A, one 250 ns slot each level
Vsel sels 0 pulse(0 {vdd} 250n 2n 2n 248n 500n)
Rsel sels sel_a 100
Vhs1 hss1 0 pulse(0 {vdd} 1n 2n 2n 38n 250n)
Rhs1 hss1 hs1 100
Vtm1 tms1 0 pulse(0 {vdd} 43n 2n 2n 203n 250n)
Rtm1 tms1 tm1 100
Vhs2 hss2 0 pulse(0 {vdd} 1n 2n 2n 78n 250n)
Rhs2 hss2 hs2 100
Vtm2 tms2 0 pulse(0 {vdd} 83n 2n 2n 155n 250n)
Rtm2 tms2 tm2 100

* TIMING INSTANCE
* VC1 at 0.3 V puts its return well after t_D, so tdone marks the threshold.
Vc1a vc1a 0 0.3
Vc2a vc2a 0 1.8
Isa1 isa1 0 pwl(0 0 10.3u 0 10.31u 7.5u)
Isb1 isb1 0 3u
Xt1 avin1 0 vref sel_a tm1 isa1 isb1 ib1 ret1 td1 timer
Xr1 avin1 0 pvin pvin vc1a vc1a vc2a sel_a hs1 ir1 ret1 retdet

* RETURN INSTANCE
* Its sense inputs sit at 0.3 V, below the cascode, so C_DC stays at zero and the meter
* on isen_a reads I_REF while channel A is selected.
Vc1b vc1b 0 1.2
Vc2b vc2b 0 1.8
Vma isa2 0 0.3
Vmb isb2 0 0.3
Xt2 avin2 0 vref sel_a tm2 isa2 isb2 ib2 ret2 td2 timer
Xr2 avin2 0 pvin pvin vc1b vc1b vc2b sel_a hs2 ir2 ret2 retdet

.option method=gear reltol=1e-4
.control
save v(pvin) v(sel_a) v(hs1) v(tm1) v(td1) v(hs2) v(tm2) v(td2) v(xt1.t) i(Vma) i(Vavin1) v(xt1.n) v(xt1.o)
tran 0.2n 10.8u
meas tran ima avg i(Vma) from=10.005u to=10.245u
meas tran iav avg i(Vavin1) from=10u to=10.5u
meas tran tm0 when v(tm1)=1.5 rise=1 td=10u
meas tran td0 when v(td1)=1.5 rise=1 td=10u
meas tran tm6 when v(tm1)=1.5 rise=1 td=10.5u
meas tran td6 when v(td1)=1.5 rise=1 td=10.5u
meas tran tmf when v(tm1)=1.5 fall=1 td=10.6u
meas tran tz when v(xt1.t)=6m fall=1 td=10.6u
meas tran hsr when v(hs2)=1.5 rise=1 td=10u
meas tran hsf when v(hs2)=1.5 fall=1 td=10u
meas tran tmr when v(tm2)=1.5 rise=1 td=10u
meas tran tdr when v(td2)=1.5 rise=1 td=10u
meas tran hsrb when v(hs2)=1.5 rise=1 td=10.25u
meas tran hsfb when v(hs2)=1.5 fall=1 td=10.25u
meas tran tmrb when v(tm2)=1.5 rise=1 td=10.25u
meas tran tdrb when v(td2)=1.5 rise=1 td=10.25u
meas tran vp avg v(pvin) from=10u to=10.5u
let iref_ua = ima * 1e6
let td0_ns = (td0 - tm0) * 1e9
let td60_ns = (td6 - tm6) * 1e9
let treset_ns = (tz - tmf) * 1e9
let tret_ns = (tdr - tmr) * 1e9
let tret_ideal_ns = (hsf - hsr) * (vp - 1.2) / 1.2 * 1e9
let tret_err_pct = 100 * (tret_ns / tret_ideal_ns - 1)
let tret_io_ns = (tdrb - tmrb) * 1e9
let tret_io_ideal_ns = (hsfb - hsrb) * (vp - 1.8) / 1.8 * 1e9
let tret_io_err_pct = 100 * (tret_io_ns / tret_io_ideal_ns - 1)
let iavin_ua = -iav * 1e6
echo "iref_ua = $&iref_ua"
echo "td0_ns = $&td0_ns"
echo "td60_ns = $&td60_ns"
echo "treset_ns = $&treset_ns"
echo "tret_ns = $&tret_ns"
echo "tret_ideal_ns = $&tret_ideal_ns"
echo "tret_err_pct = $&tret_err_pct"
echo "tret_io_ns = $&tret_io_ns"
echo "tret_io_ideal_ns = $&tret_io_ideal_ns"
echo "tret_io_err_pct = $&tret_io_err_pct"
echo "iavin_ua = $&iavin_ua"
wrdata timer_wave.txt v(sel_a) v(hs1) v(tm1) v(td1) v(xt1.t) v(xt1.n) v(xt1.o) v(hs2) v(tm2) v(td2)
.endc
.end
