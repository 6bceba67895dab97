* stab: loop gain of every feedback amplifier of the macro in its own loop, with its real load
.param vc_level=0.8

* METHOD
* The error amplifiers have a port in their loop, so Tian's probe (Vtian, Itian) breaks it at
* the amplifier input. The other loops close inside their cells. Each of those cells is placed
* twice at the same DC point, the twin with one loop node held at AC ground by 1 F, and the
* same AC current is driven into a second loop node of both. Blackman's impedance formula then
* gives the loop gain as T = Z(held)/Z(closed) - 1, because the driven node is an amplifier
* input whose short kills the loop. benches/stab_post.py turns the saved responses into
* margins.

* SUPPLIES
* Every loop has its own VREF source, because a shared 200 Ohm node would couple the large
* drive of one loop into the others.
Vavin avin 0 {vdd}
Vpvin pvin 0 {vdd}

* ERROR AMPLIFIER OF THE CORE RAIL
* Cz leaves the amplifier without DC feedback, so a 1 TH choke from its output closes the loop
* at DC only and puts V_C at vc_level.
Vref1 vref_src1 0 0.6
Rvref1 vref_src1 vref1 200
xea1 avin 0 vref1 ea_in1 vcomp1 ib_ea1 ea
xfb1 vo1 fb_in1 vcomp1 0 fb_core
Vtian1 ea_in1 fb_in1 dc 0 ac 0
Itian1 0 fb_in1 dc 0 ac 0
Lservo1 vcomp1 servo1 1t
Vservo1 servo1 ea_in1 {vc_level - 0.6}
Ib_ea1 ib_ea1 0 10u
Cw_vcomp1 vcomp1 0 50f
* pwm_cmp with this channel selected and vsense above V_C, so its V_C input device conducts
xpwm1 avin 0 vsense1 vcomp1 vidle1 0 ib_pwm1 trip1 armed1 pwm_cmp
Vsense1 vsense1 0 {vc_level + 0.3}
Vidle1 vidle1 0 {vc_level}
Ib_pwm1 ib_pwm1 0 10u
Vrail1 rail1 0 1.2
Rrail1 rail1 vc1 10
Cvc1 vc1 cvc1 4.7u
Rcvc1 cvc1 0 5m
Rsen1 vc1 vo1 0.25
Cvo1 vo1 0 100n

* ERROR AMPLIFIER OF THE IO RAIL
Vref2 vref_src2 0 0.6
Rvref2 vref_src2 vref2 200
xea2 avin 0 vref2 ea_in2 vcomp2 ib_ea2 ea
xfb2 vo2 fb_in2 vcomp2 0 fb_io
Vtian2 ea_in2 fb_in2 dc 0 ac 0
Itian2 0 fb_in2 dc 0 ac 0
Lservo2 vcomp2 servo2 1t
Vservo2 servo2 ea_in2 {vc_level - 0.6}
Ib_ea2 ib_ea2 0 10u
Cw_vcomp2 vcomp2 0 50f
xpwm2 avin 0 vsense2 vidle2 vcomp2 avin ib_pwm2 trip2 armed2 pwm_cmp
Vsense2 vsense2 0 {vc_level + 0.3}
Vidle2 vidle2 0 {vc_level}
Ib_pwm2 ib_pwm2 0 10u
Vrail2 rail2 0 1.8
Rrail2 rail2 vc2 10
Cvc2 vc2 cvc2 4.7u
Rcvc2 cvc2 0 5m
Rsen2 vc2 vo2 0.25
Cvo2 vo2 0 100n

* INDUCTOR-CURRENT SENSE
* MP on with 50, 150 and 300 mA from LX, hs_a high, code 16. Driven node sd, held node out.
.subckt sense_loop pvin avin params: load=50m
Rpvin pvin pvin_k 20m
Rlx lx_k lx 10m
xmp lx_k gp pvin_k pvin_k sg13_hv_pmos w=14400u l=0.4u ng=288
Vgp gpd 0 0
Rgp gpd gp 2
* A load resistor, because with a current source the operating point was not found
Rload lx 0 {(vdd - 0.1) / load}
Ib ib 0 10u
Rt4 avin trim4 1k
Rt3 trim3 0 1k
Rt2 trim2 0 1k
Rt1 trim1 0 1k
Rt0 trim0 0 1k
xsense pvin avin 0 gp pvin_k lx_k avin 0 trim4 trim3 trim2 trim1 trim0 ib vsense sns isense
Cvsense vsense 0 100f
Csns sns 0 2p
.ends sense_loop
xis50 pvin avin sense_loop load=50m
xis50h pvin avin sense_loop load=50m
xis150 pvin avin sense_loop load=150m
xis150h pvin avin sense_loop load=150m
xis300 pvin avin sense_loop load=300m
xis300h pvin avin sense_loop load=300m
Cheld_is50 xis50h.xsense.out 0 1
Cheld_is150 xis150h.xsense.out 0 1
Cheld_is300 xis300h.xsense.out 0 1
Idrive_is50 0 xis50.xsense.sd dc 0 ac 1
Idrive_is50h 0 xis50h.xsense.sd dc 0 ac 1
Idrive_is150 0 xis150.xsense.sd dc 0 ac 1
Idrive_is150h 0 xis150h.xsense.sd dc 0 ac 1
Idrive_is300 0 xis300.xsense.sd dc 0 ac 1
Idrive_is300h 0 xis300h.xsense.sd dc 0 ac 1

* LOAD SENSE
* Each rail at 10 and 60 mA, the output into the timer's input level. Driven node x, held
* node gate.
.subckt load_loop avin params: rail=1.2 load=10m
Vc vcs 0 {rail}
Rc vcs vc 5m
Iload vo 0 {load}
Cvo vo 0 100n
Ib ib 0 10u
Vi vi 0 0.8
Ri vi isen 1k
xsense avin 0 vc vo ib isen lsense
.ends load_loop
xls1_10 avin load_loop rail=1.2 load=10m
xls1_10h avin load_loop rail=1.2 load=10m
xls1_60 avin load_loop rail=1.2 load=60m
xls1_60h avin load_loop rail=1.2 load=60m
xls2_10 avin load_loop rail=1.8 load=10m
xls2_10h avin load_loop rail=1.8 load=10m
xls2_60 avin load_loop rail=1.8 load=60m
xls2_60h avin load_loop rail=1.8 load=60m
Cheld_ls1_10 xls1_10h.xsense.gate 0 1
Cheld_ls1_60 xls1_60h.xsense.gate 0 1
Cheld_ls2_10 xls2_10h.xsense.gate 0 1
Cheld_ls2_60 xls2_60h.xsense.gate 0 1
Idrive_ls1_10 0 xls1_10.xsense.x dc 0 ac 1
Idrive_ls1_10h 0 xls1_10h.xsense.x dc 0 ac 1
Idrive_ls1_60 0 xls1_60.xsense.x dc 0 ac 1
Idrive_ls1_60h 0 xls1_60h.xsense.x dc 0 ac 1
Idrive_ls2_10 0 xls2_10.xsense.x dc 0 ac 1
Idrive_ls2_10h 0 xls2_10h.xsense.x dc 0 ac 1
Idrive_ls2_60 0 xls2_60.xsense.x dc 0 ac 1
Idrive_ls2_60h 0 xls2_60h.xsense.x dc 0 ac 1

* TIMER REFERENCE LOOP
* .ac cannot switch, so sel_a is held low (C_SC on n) and Rsc stands for the swaps. Every swap
* resets n to zero, so the plant is the mean of one 250 ns ramp, a 125 ns delay. Rsc carries
* I_REF at the 0.6 V mean and sets R(C_SC + C_n) near that delay, whose phase it matches
* within 2 degrees below 400 kHz. Rsc is a plain resistor scaled by the MIM corner, as the
* swaps are, where a kit resistor would follow the resistor corner. A step response with the
* switches running read about 5 degrees more margin than this model at ff_hot.
.subckt reference_loop avin
Vref vref_src 0 0.6
Rvref vref_src vref 200
Vsel sel 0 0
Vtmr tmr 0 0
Vret ret 0 0
Vsa isa 0 0.3
Vsb isb 0 0.3
Ib ib 0 10u
xtimer avin 0 vref sel tmr isa isb ib ret tdone timer
.ends reference_loop
xtm avin reference_loop
xtmh avin reference_loop
Rsc_tm xtm.xtimer.n 0 {50k * 1.5e-15 / cap_carea}
Rsc_tmh xtmh.xtimer.n 0 {50k * 1.5e-15 / cap_carea}
Cheld_tm xtmh.xtimer.o 0 1
Idrive_tm 0 xtm.xtimer.n dc 0 ac 1
Idrive_tmh 0 xtmh.xtimer.n dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
op
print v(xis50.xsense.sd) v(xis50h.xsense.sd) v(xis50.xsense.out) v(xis50h.xsense.out)
+ v(xis150.xsense.sd) v(xis150h.xsense.sd) v(xis150.xsense.out) v(xis150h.xsense.out)
+ v(xis300.xsense.sd) v(xis300h.xsense.sd) v(xis300.xsense.out) v(xis300h.xsense.out)
+ v(xls1_10.xsense.x) v(xls1_10h.xsense.x) v(xls1_10.xsense.gate) v(xls1_10h.xsense.gate)
+ v(xls1_60.xsense.x) v(xls1_60h.xsense.x) v(xls1_60.xsense.gate) v(xls1_60h.xsense.gate)
+ v(xls2_10.xsense.x) v(xls2_10h.xsense.x) v(xls2_10.xsense.gate) v(xls2_10h.xsense.gate)
+ v(xls2_60.xsense.x) v(xls2_60h.xsense.x) v(xls2_60.xsense.gate) v(xls2_60h.xsense.gate)
+ v(xtm.xtimer.n) v(xtmh.xtimer.n) v(xtm.xtimer.o) v(xtmh.xtimer.o) > stab_dc.txt
let iref_ua = @rsc_tm[i] * 1e6
echo "vc1_v = $&v(vcomp1)"
echo "vc2_v = $&v(vcomp2)"
echo "iref_ua = $&iref_ua"

* voltage injection, with every impedance drive
alter vtian1 acmag=1
alter vtian2 acmag=1
ac dec 40 1 1g
wrdata stab_ac1.txt v(ea_in1) v(fb_in1) v(ea_in2) v(fb_in2)
+ v(xis50.xsense.sd) v(xis50h.xsense.sd) v(xis150.xsense.sd) v(xis150h.xsense.sd)
+ v(xis300.xsense.sd) v(xis300h.xsense.sd)
+ v(xls1_10.xsense.x) v(xls1_10h.xsense.x) v(xls1_60.xsense.x) v(xls1_60h.xsense.x)
+ v(xls2_10.xsense.x) v(xls2_10h.xsense.x) v(xls2_60.xsense.x) v(xls2_60h.xsense.x)
+ v(xtm.xtimer.n) v(xtmh.xtimer.n)

* current injection
alter vtian1 acmag=0
alter vtian2 acmag=0
alter itian1 acmag=1
alter itian2 acmag=1
ac dec 40 1 1g
wrdata stab_ac2.txt i(vtian1) i(vtian2)
.endc
.end
