blk_isense: sense gain, settling and slope ramp of the inductor-current sensor

* SUPPLIES
Vpvin pvin 0 {vdd}
Vavin avin 0 {vdd}
Rroute pvin src 0.02
Ib ib 0 10u

* POWER STAGE
xmp lxd gp src pvin sg13_hv_pmos w=14400u l=0.4u ng=288
xmn lxd gn 0 0 sg13_hv_nmos w=4200u l=0.45u ng=105
Rlx lxd lx 0.02
Iload lx 0 pwl(0 0 20n 0.17 260n 0.17 280n 0.05 1.6u 0.05 1.62u 0.25)

* GATE DRIVE
* Two CHARGE pulses at 170 mA and 50 mA, then MP held on for the DC gain points.
Vgp gpd 0 pwl(0 {vdd} 100n {vdd} 103n 0 200n 0 203n {vdd} 350n {vdd} 353n 0 450n 0 453n {vdd} 600n {vdd} 603n 0)
Rgp gpd gp 2
Vgn gndrv 0 pwl(0 {vdd} 98n {vdd} 99n 0 205n 0 206n {vdd} 348n {vdd} 349n 0 455n 0 456n {vdd} 598n {vdd} 599n 0)
Rgn gndrv gn 1
Vhs hsd 0 pwl(0 0 96n 0 96.5n {vdd} 197n {vdd} 197.5n 0 346n 0 346.5n {vdd} 447n {vdd} 447.5n 0 596n 0 596.5n {vdd})
Rhs hsd hs_a 1k
Vsns snsd 0 pwl(0 0 1300n 0 1300.5n {vdd})
Rsns snsd sns_a 1k

* RAMP RUNS
* The ramp gets its own test pin so that it runs for 100 ns and then 250 ns while MP carries 50 mA.
Vrsns rsnsd 0 pwl(0 {vdd} 700n {vdd} 700.5n 0 800n 0 800.5n {vdd} 950n {vdd} 950.5n 0 1200n 0 1200.5n {vdd})
Rrsns rsnsd rsns 1k
Vavr avr 0 {vdd}
Ibr ibr 0 10u
xramp avr 0 hs_a rsns ibr vsense ramp

* TRIM CODE 16
Rt4 avin trim4 1k
Rt3 trim3 0 1k
Rt2 trim2 0 1k
Rt1 trim1 0 1k
Rt0 trim0 0 1k

* DUT
xdut pvin avin 0 gp src lxd hs_a sns_a trim4 trim3 trim2 trim1 trim0 ib vsense sns isense
Cvs vsense 0 100f
Csns sns 0 2p

.option method=gear reltol=1e-4
.control
tran 0.1n 2.1u
meas tran vs50 avg v(vsense) from=1.4u to=1.6u
meas tran vs250 avg v(vsense) from=1.9u to=2.1u
let gain = (vs250 - vs50) / 0.2
echo "gain_v_per_a = $&gain"
meas tran vsns250 avg v(sns) from=1.9u to=2.1u
meas tran fin170 find v(vsense) at=195n
let err170 = abs(v(vsense) - fin170) - 0.02 * fin170
meas tran tset170 when err170=0 cross=last from=102n to=195n
let settle170 = (tset170 - 101.5n) * 1e9
echo "settle_170ma_ns = $&settle170"
meas tran fin50 find v(vsense) at=445n
let err50 = abs(v(vsense) - fin50) - 0.02 * fin50
meas tran tset50 when err50=0 cross=last from=352n to=445n
let settle50 = (tset50 - 351.5n) * 1e9
echo "settle_50ma_ns = $&settle50"
meas tran vsmin min v(vsense) from=90n to=600n
echo "vsense_min_v = $&vsmin"
meas tran iavin avg i(Vavin) from=1.4u to=1.6u
let iavin_ua = -iavin * 1e6
echo "iavin_ua = $&iavin_ua"
meas tran vr0 find v(vsense) at=1000n
meas tran vr1 find v(vsense) at=1150n
let slope = (vr1 - vr0) / 0.15
echo "ramp_v_per_us = $&slope"
meas tran vrpk find v(vsense) at=1200n
let ramp250 = vrpk - vs50
echo "ramp_250ns_v = $&ramp250"
meas tran vrst find v(vsense) at=955n
let ramp_start = (vrst - vs50) * 1e3
echo "ramp_start_mv = $&ramp_start"
let rdone = v(vsense) - vs50 - 0.005
meas tran trst when rdone=0 fall=last from=1200n to=1300n
let reset_ns = (trst - 1200.25n) * 1e9
echo "ramp_reset_ns = $&reset_ns"
meas tran iramp avg i(Vavr) from=700n to=950n
let iramp_ua = -iramp * 1e6
echo "ramp_iavin_ua_40pct = $&iramp_ua"
meas tran irampidle avg i(Vavr) from=1.4u to=1.6u
let irampidle_ua = -irampidle * 1e6
echo "ramp_iavin_idle_ua = $&irampidle_ua"
echo "vs50 = $&vs50"
echo "vs250 = $&vs250"
echo "fin170 = $&fin170"
echo "vsns250 = $&vsns250"
.endc
.end
