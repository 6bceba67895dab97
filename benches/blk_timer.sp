* timer block bench: I_REF, t_D at 0 and 7.5 uA of I_SEN, C_DC reset
Vavin1 avin1 0 {vdd}
Vavin2 avin2 0 {vdd}
Vavin3 avin3 0 {vdd}
Vref vrs 0 0.6
Rref vrs vref 200
Ib1 ib1 0 10u
Ib2 ib2 0 10u
Ib3 ib3 0 10u

* SLOT TIMING
* sel_a low is channel A, one 250 ns slot each level. tmr_a rises 20 ns into every slot,
* after the shortest CHARGE, and falls 2 ns before its end.
Vsel sels 0 pulse(0 {vdd} 250n 2n 2n 248n 500n)
Rsel sels sel_a 100
Vtm1 tms1 0 pulse(0 {vdd} 20n 1n 1n 227n 250n)
Rtm1 tms1 tm1 100

* LIGHT-LOAD INSTANCE
* t_D at zero sense current and the C_DC reset
Isa1 isa1 0 0
Isb1 isb1 0 3u
Xt1 avin1 0 vref sel_a tm1 isa1 isb1 ib1 0 td1 timer

* HEAVY-LOAD INSTANCE
* t_D at 7.5 uA can outlast a slot at the fast corner, so this instance gets one window of
* 470 ns that crosses a sel_a edge. Both sense inputs carry 7.5 uA, so the selected I_SEN
* does not change at the edge.
Vtm3 tms3 0 pwl(0 0 30.52u 0 30.521u {vdd} 30.99u {vdd} 30.991u 0)
Rtm3 tms3 tm3 100
Isa3 isa3 0 7.5u
Isb3 isb3 0 7.5u
Xt3 avin3 0 vref sel_a tm3 isa3 isb3 ib3 0 td3 timer

* REFERENCE INSTANCE
* Its sense inputs sit at 0.3 V, below the cascode, so C_DC stays at zero and the meter on
* isen_a reads I_REF while channel A is selected.
Vma isa2 0 0.3
Vmb isb2 0 0.3
Xt2 avin2 0 vref sel_a 0 isa2 isb2 ib2 0 td2 timer

* The switched-capacitor reference starts in up to 13 us at the cold corners and overshoots
* at the hot ones, so every figure is read after 30 us.
.option method=gear reltol=1e-4
.control
save v(tm1) v(td1) v(xt1.t) v(tm3) v(td3) i(Vma) i(Vavin1)
tran 0.2n 31u
meas tran ima avg i(Vma) from=30.005u to=30.245u
meas tran iav avg i(Vavin1) from=30u to=30.5u
meas tran tm0 when v(tm1)=1.5 rise=1 td=30u
meas tran td0 when v(td1)=1.5 rise=1 td=30u
meas tran tm6 when v(tm3)=1.5 rise=1 td=30.5u
meas tran td6 when v(td3)=1.5 rise=1 td=30.5u
meas tran tmf when v(tm1)=1.5 fall=1 td=30.6u
meas tran tz when v(xt1.t)=6m fall=1 td=30.6u
let iref_ua = ima * 1e6
let td0_ns = (td0 - tm0) * 1e9
let td60_ns = (td6 - tm6) * 1e9
let treset_ns = (tz - tmf) * 1e9
let iavin_ua = -iav * 1e6
echo "iref_ua = $&iref_ua"
echo "td0_ns = $&td0_ns"
echo "td60_ns = $&td60_ns"
echo "treset_ns = $&treset_ns"
echo "iavin_ua = $&iavin_ua"
.endc
.end
