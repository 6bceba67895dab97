* startup: every self-biased branch after an AVIN ramp of 1 us and of 100 us

* ONE POWER-UP
* The bias cell with each output into its consumer's input device, and the timer, whose
* switched-capacitor reference loop is self-biasing as well. Meters sit between each output
* and its load, and on the timer's sense inputs, which carry the I_REF copy.
.subckt powerup params: ramp=1u
Vsupply avin 0 pwl(0 0 {ramp} {vdd})
Vref vref_src 0 0.6
Rvref vref_src vref 200
Vclk clk 0 pulse(0 1.2 100n 2n 2n 248n 500n)

xbias avin 0 ib_isense ib_ramp ib_pwm ib_ea1 ib_ea2 ib_ls1 ib_ls2 ib_timer ib_retdet
+ bias

* CONSUMER INPUTS
Vm_isense in_isense ib_isense 0
xd_isense in_isense in_isense avin avin sg13_hv_pmos w=7.52u l=0.6u
Vm_ramp in_ramp ib_ramp 0
xd_ramp in_ramp in_ramp avin avin sg13_hv_pmos w=7.52u l=0.6u
Vm_pwm in_pwm ib_pwm 0
xd_pwm in_pwm in_pwm avin avin sg13_hv_pmos w=7.52u l=0.6u
Vm_ea1 in_ea1 ib_ea1 0
xd_ea1 in_ea1 in_ea1 avin avin sg13_hv_pmos w=27.5u l=2u ng=3
Vm_ea2 in_ea2 ib_ea2 0
xd_ea2 in_ea2 in_ea2 avin avin sg13_hv_pmos w=27.5u l=2u ng=3
Vm_ls1 in_ls1 ib_ls1 0
xd_ls1 in_ls1 in_ls1 avin avin sg13_hv_pmos w=27.5u l=2u ng=3
Vm_ls2 in_ls2 ib_ls2 0
xd_ls2 in_ls2 in_ls2 avin avin sg13_hv_pmos w=27.5u l=2u ng=3
Vm_retdet in_retdet ib_retdet 0
xd_retdet in_retdet in_retdet avin avin sg13_hv_pmos w=27.5u l=2u ng=3
Vm_timer in_timer ib_timer 0

* TIMER
* sel_a swings to AVIN, as the level shifter's output does. A source stands in for the level
* shifter, whose kit inverter at the VDDL clock input stopped this run at clock edges at
* ff_hot (timestep too small at clk).
Bsel sel_src 0 v = v(avin) * v(clk) / 1.2
Rsel sel_src sel_a 100
Cw_sel sel_a 0 30f
xtimer avin 0 vref sel_a 0 isa isb in_timer 0 tdone timer
Visen isen 0 0.3
Vm_isa isa isen 0
Vm_isb isb isen 0
.ends powerup

xfast powerup ramp=1u
xslow powerup ramp=100u

.option method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
save v(xfast.avin) v(xslow.avin) v(xfast.sel_a) v(xslow.sel_a)
+ i(v.xfast.vm_isense) i(v.xfast.vm_ramp) i(v.xfast.vm_pwm) i(v.xfast.vm_ea1) i(v.xfast.vm_ea2)
+ i(v.xfast.vm_ls1) i(v.xfast.vm_ls2) i(v.xfast.vm_retdet)
+ i(v.xfast.vm_timer) i(v.xfast.vm_isa) i(v.xfast.vm_isb)
+ i(v.xslow.vm_isense) i(v.xslow.vm_ramp) i(v.xslow.vm_pwm) i(v.xslow.vm_ea1) i(v.xslow.vm_ea2)
+ i(v.xslow.vm_ls1) i(v.xslow.vm_ls2) i(v.xslow.vm_retdet)
+ i(v.xslow.vm_timer) i(v.xslow.vm_isa) i(v.xslow.vm_isb)
tran 10n 125u 0 50n uic
linearize
wrdata startup.txt v(xfast.avin) v(xslow.avin) v(xfast.sel_a) v(xslow.sel_a)
+ i(v.xfast.vm_isense) i(v.xfast.vm_ramp) i(v.xfast.vm_pwm) i(v.xfast.vm_ea1) i(v.xfast.vm_ea2)
+ i(v.xfast.vm_ls1) i(v.xfast.vm_ls2) i(v.xfast.vm_retdet)
+ i(v.xfast.vm_timer) i(v.xfast.vm_isa) i(v.xfast.vm_isb)
+ i(v.xslow.vm_isense) i(v.xslow.vm_ramp) i(v.xslow.vm_pwm) i(v.xslow.vm_ea1) i(v.xslow.vm_ea2)
+ i(v.xslow.vm_ls1) i(v.xslow.vm_ls2) i(v.xslow.vm_retdet)
+ i(v.xslow.vm_timer) i(v.xslow.vm_isa) i(v.xslow.vm_isb)
.endc
.end
