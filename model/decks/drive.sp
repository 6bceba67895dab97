* SUPPLIES
Vpvin pvin 0 {vdd}
Vvddl vddl 0 1.2
Vvc1 vc1 0 1.2
Vvc2 vc2 0 1.8

* SEQUENCER OUTPUTS AT VDDL
* One CHARGE of channel A from 20 to 80 ns, MN on before and after it.
Vhs hs_step 0 pwl(0 1.2 20n 1.2 20.2n 0 80n 0 80.2n 1.2)
Vls ls_step 0 pwl(0 0 20n 0 20.2n 1.2 80n 1.2 80.2n 0)
Xhs_drive hs_on hs_step vddl 0 sg13g2_inv_1
Xls_drive ls_on ls_step vddl 0 sg13g2_inv_1

* LEVEL SHIFTERS AND DRIVER
Xup_hs hs_on hs_p vddl pvin 0 lvl_up
Xup_ls ls_on ls_p vddl pvin 0 lvl_up
Cw_hs hs_p 0 30f
Cw_ls ls_p 0 30f
Xdrv pvin 0 hs_p ls_p gp gn drv_hsls

* POWER STAGE
* MA on, 100 mA of inductor current from LX to Y.
Vga ga 0 {vdd}
Vgb gb 0 {vdd}
Vgf gf 0 0
Xpwr pvin 0 lx y vc1 vc2 gp gn ga gb gf pvin_k lx_k y_k pwr_stage
Il lx y 0.1

.option method=gear reltol=1e-4
.control
save v(pvin) v(hs_on) v(hs_p) v(gp) v(lx)
tran 0.1n 120n
let half = v(pvin)[0] / 2
let gate_off = v(pvin)[0] - 0.75
meas tran hs_on_rise when v(hs_on)=0.6 rise=1
meas tran hs_p_rise when v(hs_p)=$&half rise=1
meas tran hs_on_fall when v(hs_on)=0.6 fall=1
meas tran hs_p_fall when v(hs_p)=$&half fall=1
meas tran gp_off when v(gp)=$&gate_off rise=1 td=$&hs_p_fall
meas tran lx_fall when v(lx)=$&half fall=1 td=$&hs_p_fall
echo "hs_on_rise = $&hs_on_rise"
echo "hs_p_rise = $&hs_p_rise"
echo "hs_on_fall = $&hs_on_fall"
echo "hs_p_fall = $&hs_p_fall"
echo "gp_off = $&gp_off"
echo "lx_fall = $&lx_fall"
.endc
