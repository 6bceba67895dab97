* isen is the sense current of both channels
.param isen=$isen

* SUPPLIES
Vavin avin 0 {vdd}
Vvddl vddl 0 1.2
Vref vref_source 0 0.6
Rref vref_source vref 200

* SEQUENCER OUTPUTS AT VDDL
* sel_b changes at every 4 MHz clock edge. tmr_run rises 10 ns into every channel A slot and
* stays high to the end of the channel B slot that follows, so a t_D longer than one period
* is still seen whole.
Vsel sel_step 0 pulse(1.2 0 250n 2n 2n 248n 500n)
Vtmr tmr_step 0 pulse(1.2 0 10n 2n 2n 476n 500n)
Xsel_drive sel_b sel_step vddl 0 sg13g2_inv_1
Xtmr_drive tmr_run tmr_step vddl 0 sg13g2_inv_1
Xup_sel sel_b sel_a vddl avin 0 lvl_up
Xup_tmr tmr_run tmr_a vddl avin 0 lvl_up

* LOAD SENSE OUTPUTS
* Each sinks isen through the output mirror of lsense, so both channels see it. The meter
* reads what reaches the timer.
Isen_ref_a mirror_a 0 {-isen}
XMdio_a mirror_a mirror_a 0 0 sg13_hv_nmos w=23.54u l=4u ng=3
Vmeter_a isen_a isen_ma 0
XMout_a isen_ma mirror_a 0 0 sg13_hv_nmos w=23.54u l=4u ng=3
Isen_ref_b mirror_b 0 {-isen}
XMdio_b mirror_b mirror_b 0 0 sg13_hv_nmos w=23.54u l=4u ng=3
XMout_b isen_b mirror_b 0 0 sg13_hv_nmos w=23.54u l=4u ng=3

* TIMER
* ret is held low, so only the threshold ends a window.
Rret ret 0 1k
Xtimer avin 0 vref sel_a tmr_a isen_a isen_b ib_timer ret tdone timer

* TIMER DONE INTO THE SEQUENCER
Xdn_tdone tdone tdone_l avin vddl 0 lvl_dn
Xseq_input tdone_b tdone_l vddl 0 sg13g2_inv_1

* BIAS
* The branches of the other consumers sink their 10 uA from AVIN.
Xbias avin 0 avin avin avin avin avin avin avin ib_timer avin bias

* WIRE LOADS, as estimated at the top level
Cw_sel sel_a 0 30f
Cw_tmr tmr_a 0 30f
Cw_isen_a isen_a 0 50f
Cw_isen_b isen_b 0 50f
Cw_ret ret 0 30f
Cw_tdone tdone_l 0 30f

* PRESETS
* The reference loop starts where the extracted layout settles at the start of a channel A
* slot, read from 10 us runs at each corner, which are told apart by their supply. t_D is read
* in the first window after the read time. Without a sense current it is settled to 0.1 ns
* after 1.5 us. At 7.5 uA it still rises by about 2.4 ns a microsecond at 4.5 us (tt), where
* benches/timer.sp reads it too.
.param o_start = {vdd < 3.15 ? 1.154 : (vdd < 3.45 ? 0.886 : 0.632)}
.param drop_gy = {vdd < 3.15 ? 1.137 : (vdd < 3.45 ? 1.038 : 0.917)}
.param drop_g2 = {vdd < 3.15 ? 1.134 : (vdd < 3.45 ? 1.031 : 0.912)}
.ic v(xtimer.vref_f)=0.6 v(xtimer.o)={o_start}
.ic v(xtimer.gy)={vdd-drop_gy} v(xtimer.g2)={vdd-drop_g2}
.ic v(xtimer.n)=0.115 v(xtimer.fa)=0.11 v(xtimer.fb)=0.005

.control
save v(avin) v(tmr_a) v(tdone) i(vmeter_a)
tran 2n $stop
let half = v(avin)[0] / 2
meas tran tmr_rise when v(tmr_a)=$&half rise=1 td=$read
meas tran tmr_fall when v(tmr_a)=$&half fall=1 td=$&tmr_rise
meas tran tdone_rise when v(tdone)=$&half rise=1 td=$&tmr_rise
meas tran isen_reached avg i(vmeter_a) from=$&tmr_rise to=$&tmr_fall
echo "tmr_rise = $&tmr_rise"
echo "tmr_fall = $&tmr_fall"
echo "tdone_rise = $&tdone_rise"
echo "isen_reached = $&isen_reached"
.endc
