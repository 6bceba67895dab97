* return detector block bench: return time of each slot, reset before a short CHARGE, zero-current floor
.param vin={vdd} vc1=1.2 vc2=1.8 vd=0.7 lind=2.2u

* SUPPLIES AND BIAS
Vavin avin 0 {vdd}
Vlogic avl 0 {vdd}
Iib ib 0 10u

* SLOT TIMES
* Seven slots of 250 ns. P drives the inductor current to -20 mA. ZA (core) and ZB (I/O)
* start with reverse current, so that it crosses zero before the slot returns. R charges the
* inductor for the return cases B1 (I/O) and A0 (core). B2 is an 18 ns CHARGE after the
* returned slot A0. hs_a starts high, so that the detector starts from its reset state.
.param tza=250n tzb=500n trc=750n tb1=1000n ta0=1250n tb2=1500n
.param onza=50n onzb=60n onrc=130n onb1=50n ona0=40n onb2=18n
.param hfza={tza+1n+onza} hfzb={tzb+1n+onzb} hfrc={trc+1n+onrc}
.param hfb1={tb1+1n+onb1} hfa0={ta0+1n+ona0} hfb2={tb2+1n+onb2}
* DISCHARGE stand-ins end some 10 ns after the leaky, lossy return, or well after the zero
* crossing. The leak ends a returned slot about a tenth of VIN t_CHARGE / L below its start.
.param deza={hfza+80n} dezb={hfzb+70n} derc={hfrc+30n}
.param deb1={hfb1+17n+0.85*onb1*(vin-vc2)/vc2+0.15*onb1*(vin+0.5)/vc2}
.param dea0={hfa0+17n+0.85*ona0*(vin-vc1)/vc1+0.15*ona0*(vin+0.5)/vc1}
.param deb2={hfb2+17n+0.85*onb2*(vin-vc2)/vc2+0.15*onb2*(vin+0.5)/vc2}
.param tneg={0.02*lind/vc2}

Vsel sels 0 pwl(0 {vdd} {tza} {vdd} {tza+1n} 0 {tzb} 0 {tzb+1n} {vdd} {trc} {vdd} {trc+1n} 0
+ {tb1} 0 {tb1+1n} {vdd} {ta0} {vdd} {ta0+1n} 0 {tb2} 0 {tb2+1n} {vdd})
Rsel sels sel_a 100
Vhs hss 0 pwl(0 {vdd} 15n {vdd} 16n 0
+ {tza+1n} 0 {tza+2n} {vdd} {hfza} {vdd} {hfza+1n} 0
+ {tzb+1n} 0 {tzb+2n} {vdd} {hfzb} {vdd} {hfzb+1n} 0
+ {trc+1n} 0 {trc+2n} {vdd} {hfrc} {vdd} {hfrc+1n} 0
+ {tb1+1n} 0 {tb1+2n} {vdd} {hfb1} {vdd} {hfb1+1n} 0
+ {ta0+1n} 0 {ta0+2n} {vdd} {hfa0} {vdd} {hfa0+1n} 0
+ {tb2+1n} 0 {tb2+2n} {vdd} {hfb2} {vdd} {hfb2+1n} 0)
Rhs hss hs_a 100
Vtmr tmrs 0 pwl(0 0
+ {hfza} 0 {hfza+1n} {vdd} {deza} {vdd} {deza+1n} 0
+ {hfzb} 0 {hfzb+1n} {vdd} {dezb} {vdd} {dezb+1n} 0
+ {hfrc} 0 {hfrc+1n} {vdd} {derc} {vdd} {derc+1n} 0
+ {hfb1} 0 {hfb1+1n} {vdd} {deb1} {vdd} {deb1+1n} 0
+ {hfa0} 0 {hfa0+1n} {vdd} {dea0} {vdd} {dea0+1n} 0
+ {hfb2} 0 {hfb2+1n} {vdd} {deb2} {vdd} {deb2+1n} 0)
Rtmr tmrs tmr_a 100

* SWITCH NODE
* Each side is a stepped source behind the on-resistance of its switches: MN with the ground
* route (0.24 Ohm) on LX, MA or MB with the route (0.35 Ohm) on Y. In dead times a side sits
* a diode drop outside its rails, in the direction that the inductor current drives it.
Vlx lxs 0 pwl(0 0
+ {tza+4n} 0 {tza+5n} {vin+vd} {tza+6n} {vin+vd} {tza+7n} {vin} {hfza+3n} {vin} {hfza+4n} {-vd} {hfza+6n} {-vd} {hfza+7n} 0
+ {tzb+4n} 0 {tzb+5n} {vin+vd} {tzb+6n} {vin+vd} {tzb+7n} {vin} {hfzb+3n} {vin} {hfzb+4n} {-vd} {hfzb+6n} {-vd} {hfzb+7n} 0
+ {trc+4n} 0 {trc+5n} {vin+vd} {trc+6n} {vin+vd} {trc+7n} {vin} {hfrc+3n} {vin} {hfrc+4n} {-vd} {hfrc+6n} {-vd} {hfrc+7n} 0
+ {tb1+4n} 0 {tb1+5n} {-vd} {tb1+6n} {-vd} {tb1+7n} {vin} {hfb1+3n} {vin} {hfb1+4n} {-vd} {hfb1+6n} {-vd} {hfb1+7n} 0
+ {ta0+4n} 0 {ta0+5n} {-vd} {ta0+6n} {-vd} {ta0+7n} {vin} {hfa0+3n} {vin} {hfa0+4n} {-vd} {hfa0+6n} {-vd} {hfa0+7n} 0
+ {tb2+4n} 0 {tb2+5n} {-vd} {tb2+6n} {-vd} {tb2+7n} {vin} {hfb2+3n} {vin} {hfb2+4n} {-vd} {hfb2+6n} {-vd} {hfb2+7n} 0)
Rlxs lxs lx_k 0.24
Rlx lx_k lx 10m
Vil lx lxi 0
L1 lxi yl {lind}
Rdcr yl y 80m
Ry y y_k 10m
Rys y_k ys 0.35
Vy ys 0 pwl(0 0 20n 0 21n {vc2} {20n+tneg} {vc2} {21n+tneg} 0
+ {tza+4n} 0 {tza+5n} {-vd} {tza+6n} {-vd} {tza+7n} {vc1} {deza} {vc1} {deza+1n} {-vd} {deza+2n} {-vd} {deza+3n} 0
+ {tzb+4n} 0 {tzb+5n} {-vd} {tzb+6n} {-vd} {tzb+7n} {vc2} {dezb} {vc2} {dezb+1n} {-vd} {dezb+2n} {-vd} {dezb+3n} 0
+ {trc+4n} 0 {trc+5n} {-vd} {trc+6n} {-vd} {trc+7n} {vc1} {derc} {vc1} {derc+1n} {vc2+vd} {derc+2n} {vc2+vd} {derc+3n} 0
+ {tb1+4n} 0 {tb1+5n} {vc2+vd} {tb1+6n} {vc2+vd} {tb1+7n} {vc2} {deb1} {vc2} {deb1+1n} {vc2+vd} {deb1+2n} {vc2+vd} {deb1+3n} 0
+ {ta0+4n} 0 {ta0+5n} {vc2+vd} {ta0+6n} {vc2+vd} {ta0+7n} {vc1} {dea0} {vc1} {dea0+1n} {vc2+vd} {dea0+2n} {vc2+vd} {dea0+3n} 0
+ {tb2+4n} 0 {tb2+5n} {vc2+vd} {tb2+6n} {vc2+vd} {tb2+7n} {vc2} {deb2} {vc2} {deb2+1n} {vc2+vd} {deb2+2n} {vc2+vd} {deb2+3n} 0)

* DETECTOR
Xdut avin 0 lx_k y_k sel_a hs_a ib ret retdet

* TIMER OUTPUT GATE
* The timer's tdone gate with thr low, as the load on ret.
Cw_ret ret 0 30f
XAn1 k tmr_a 0 0 sg13_hv_nmos w=0.56u l=0.45u
XAn2 tdb 0 k 0 sg13_hv_nmos w=0.28u l=0.45u
XAn3 tdb ret k 0 sg13_hv_nmos w=0.28u l=0.45u
XAp1 tdb tmr_a avl avl sg13_hv_pmos w=0.95u l=0.4u
XAp2 tdb 0 j avl sg13_hv_pmos w=1.9u l=0.4u
XAp3 j ret avl avl sg13_hv_pmos w=1.9u l=0.4u
XMon tdone tdb 0 0 sg13_hv_nmos w=0.28u l=0.45u
XMop tdone tdb avl avl sg13_hv_pmos w=0.95u l=0.4u

.option method=gear reltol=1e-4
.control
save v(ret) v(sel_a) v(hs_a) v(tmr_a) v(tdone) i(Vil) i(Vavin)
tran 0.1n 1750n

* zero crossing before the return, core
meas tran i_za find i(Vil) when v(sel_a)=1.5 fall=1 td=240n
meas tran hf_za when v(hs_a)=1.5 fall=1 td=250n
meas tran tz_za when i(Vil)=0 fall=1 td=$&hf_za
meas tran tr_za when v(ret)=1.5 rise=1 td=$&hf_za
meas tran ir_za find i(Vil) at=$&tr_za
let istart_zero_core_ma = i_za * 1e3
let tzero_core_ns = (tr_za - tz_za) * 1e9
let izero_core_ma = ir_za * 1e3

* zero crossing before the return, I/O
meas tran i_zb find i(Vil) when v(sel_a)=1.5 rise=1 td=490n
meas tran hf_zb when v(hs_a)=1.5 fall=1 td=500n
meas tran tz_zb when i(Vil)=0 fall=1 td=$&hf_zb
meas tran tr_zb when v(ret)=1.5 rise=1 td=$&hf_zb
meas tran ir_zb find i(Vil) at=$&tr_zb
let istart_zero_io_ma = i_zb * 1e3
let tzero_io_ns = (tr_zb - tz_zb) * 1e9
let izero_io_ma = ir_zb * 1e3

* I/O return
meas tran i_b1 find i(Vil) when v(sel_a)=1.5 rise=1 td=990n
meas tran hf_b1 when v(hs_a)=1.5 fall=1 td=1000n
meas tran ti_b1 when i(Vil)=$&i_b1 fall=1 td=$&hf_b1
meas tran tr_b1 when v(ret)=1.5 rise=1 td=$&hf_b1
let istart_io_ma = i_b1 * 1e3
let tret_io_ns = (tr_b1 - hf_b1) * 1e9
let tret_io_ideal_ns = (ti_b1 - hf_b1) * 1e9
let tret_io_err_ns = tret_io_ns - tret_io_ideal_ns

* core return
meas tran i_a0 find i(Vil) when v(sel_a)=1.5 fall=1 td=1240n
meas tran hf_a0 when v(hs_a)=1.5 fall=1 td=1250n
meas tran ti_a0 when i(Vil)=$&i_a0 fall=1 td=$&hf_a0
meas tran tr_a0 when v(ret)=1.5 rise=1 td=$&hf_a0
let istart_core_ma = i_a0 * 1e3
let tret_core_ns = (tr_a0 - hf_a0) * 1e9
let tret_core_ideal_ns = (ti_a0 - hf_a0) * 1e9
let tret_core_err_ns = tret_core_ns - tret_core_ideal_ns

* 18 ns CHARGE after a returned slot
meas tran rb_b2 find v(ret) at=1499n
meas tran i_b2 find i(Vil) when v(sel_a)=1.5 rise=1 td=1490n
meas tran hf_b2 when v(hs_a)=1.5 fall=1 td=1500n
meas tran tm_b2 when v(tmr_a)=1.5 rise=1 td=1500n
meas tran rt_b2 find v(ret) at=$&tm_b2
meas tran ti_b2 when i(Vil)=$&i_b2 fall=1 td=$&hf_b2
meas tran tr_b2 when v(ret)=1.5 rise=1 td=$&hf_b2
meas tran td_b2 when v(tdone)=1.5 rise=1 td=$&tm_b2
let ret_before_v = rb_b2
let ret_at_tmr_v = rt_b2
let tdone_short_ns = (td_b2 - tm_b2) * 1e9
let istart_short_ma = i_b2 * 1e3
let tret_short_ns = (tr_b2 - hf_b2) * 1e9
let tret_short_ideal_ns = (ti_b2 - hf_b2) * 1e9
let tret_short_err_ns = tret_short_ns - tret_short_ideal_ns

meas tran iav avg i(Vavin) from=250n to=1750n
let iavin_ua = -iav * 1e6

echo "istart_zero_core_ma = $&istart_zero_core_ma"
echo "tzero_core_ns = $&tzero_core_ns"
echo "izero_core_ma = $&izero_core_ma"
echo "istart_zero_io_ma = $&istart_zero_io_ma"
echo "tzero_io_ns = $&tzero_io_ns"
echo "izero_io_ma = $&izero_io_ma"
echo "istart_io_ma = $&istart_io_ma"
echo "tret_io_ns = $&tret_io_ns"
echo "tret_io_ideal_ns = $&tret_io_ideal_ns"
echo "tret_io_err_ns = $&tret_io_err_ns"
echo "istart_core_ma = $&istart_core_ma"
echo "tret_core_ns = $&tret_core_ns"
echo "tret_core_ideal_ns = $&tret_core_ideal_ns"
echo "tret_core_err_ns = $&tret_core_err_ns"
echo "ret_before_v = $&ret_before_v"
echo "ret_at_tmr_v = $&ret_at_tmr_v"
echo "tdone_short_ns = $&tdone_short_ns"
echo "istart_short_ma = $&istart_short_ma"
echo "tret_short_ns = $&tret_short_ns"
echo "tret_short_ideal_ns = $&tret_short_ideal_ns"
echo "tret_short_err_ns = $&tret_short_err_ns"
echo "iavin_ua = $&iavin_ua"
.endc
.end
