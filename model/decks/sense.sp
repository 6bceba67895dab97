* SUPPLIES AND BIAS
Vpvin pvin 0 {vdd}
Vavin avin 0 {vdd}
Xbias avin 0 ib_isense ib_ramp avin avin avin avin avin avin avin bias

* POWER STAGE
* MP held on, everything else off. The load is drawn from LX into a level Vdrop below PVIN.
Vgp gpd 0 0
Rgp gpd gp 2
Vgn gn 0 0
Vga ga 0 0
Vgb gb 0 {vdd}
Vgf gf 0 0
Vvc1 vc1 0 1.2
Vvc2 vc2 0 1.8
Ry y 0 100k
Xpwr pvin 0 lx y vc1 vc2 gp gn ga gb gf pvin_k lx_k y_k pwr_stage
Vmeter lx lxm 0
Rload lxm sink 4
Vdrop pvin sink 0.5

* SENSE AMPLIFIER, CODE 16, NORMAL MODE
Vhs hsd 0 {vdd}
Rhs hsd hs_a 1k
Vsns snsd 0 0
Rsns snsd sns_a 1k
Rt4 avin trim4 1k
Rt3 trim3 0 1k
Rt2 trim2 0 1k
Rt1 trim1 0 1k
Rt0 trim0 0 1k
Xsense pvin avin 0 gp pvin_k lx_k hs_a sns_a trim4 trim3 trim2 trim1 trim0 ib_isense vsense sns isense
Csns sns 0 2p

* RAMP
* Its own run input, so that the sense amplifier is settled when the ramp starts.
Vrun rund 0 pwl(0 0 10n 0 10.5n {vdd})
Rrun rund hs_ramp 1k
Xramp avin 0 hs_ramp sns_a ib_ramp vsense ramp

* COMPARATOR INPUT AND WIRE
Cvs vsense 0 150f

.option method=gear reltol=1e-4
.control
save v(vsense) v(hs_ramp) i(vmeter)

* V_SENSE against MP current, ramp in reset
dc Vdrop 0.05 1.6 0.01
meas dc sense_v_low find v(vsense) when i(vmeter)=0.05
meas dc sense_v_high find v(vsense) when i(vmeter)=0.25
echo "sense_i_low = 0.05"
echo "sense_i_high = 0.25"
echo "sense_v_low = $&sense_v_low"
echo "sense_v_high = $&sense_v_high"

* ramp at a constant MP current, 20 and 120 ns after its start
tran 0.5n 140n
meas tran ramp_i avg i(vmeter) from=10n to=140n
meas tran ramp_t_start when v(hs_ramp)=1.5 rise=1
let t_early = ramp_t_start + 20n
let t_late = ramp_t_start + 120n
meas tran ramp_v_early find v(vsense) at=$&t_early
meas tran ramp_v_late find v(vsense) at=$&t_late
echo "ramp_mp_current = $&ramp_i"
echo "ramp_t_early = $&t_early"
echo "ramp_t_late = $&t_late"
echo "ramp_v_early = $&ramp_v_early"
echo "ramp_v_late = $&ramp_v_late"
.endc
