* blk_lvl: level shifter delays into their next stages
.option method=gear reltol=1e-4

* SUPPLIES
Vvddl vddl 0 1.2
Vvddl_low vddl_low 0 1.16
Vup vddh 0 {vdd}
Vdn avin 0 {vdd}

* UP SHIFTER, driven by a kit inverter as from the sequencer and loaded with 50 fF
Vstep_up step_up 0 pulse(1.2 0 5n 0.5n 0.5n 20n 40n)
Xdrive_up in_up step_up vddl 0 sg13g2_inv_1
Xup in_up out_up vddl vddh 0 lvl_up
Xload_up out_up 0 cap_cmim w=5.77u l=5.77u

* UP SHIFTER AT THE LOWEST VDDL
Vstep_low step_low 0 pulse(1.16 0 5n 0.5n 0.5n 20n 40n)
Xdrive_low in_low step_low vddl_low 0 sg13g2_inv_1
Xlow in_low out_low vddl_low vddh 0 lvl_up
Xload_low out_low 0 cap_cmim w=5.77u l=5.77u

* DOWN SHIFTER, from an AVIN edge into the sequencer's input inverter
Vstep_dn step_dn 0 pulse(0 {vdd} 5n 1n 1n 20n 40n)
Rsource step_dn in_dn 1k
Xdn in_dn out_dn avin vddl 0 lvl_dn
Xload_dn load_dn out_dn vddl 0 sg13g2_inv_1

.control
tran 10p 90n
let half_h = v(vddh)[0] / 2
let half_a = v(avin)[0] / 2

meas tran up_rise trig v(in_up) val=0.6 rise=2 targ v(out_up) val=$&half_h rise=2
meas tran up_fall trig v(in_up) val=0.6 fall=2 targ v(out_up) val=$&half_h fall=2
meas tran low_rise trig v(in_low) val=0.58 rise=2 targ v(out_low) val=$&half_h rise=2
meas tran low_fall trig v(in_low) val=0.58 fall=2 targ v(out_low) val=$&half_h fall=2
meas tran dn_rise trig v(in_dn) val=$&half_a rise=2 targ v(out_dn) val=0.6 rise=2
meas tran dn_fall trig v(in_dn) val=$&half_a fall=2 targ v(out_dn) val=0.6 fall=2

* static supply current in both states, well after the edges
meas tran up_idle_high avg i(Vup) from=70n to=84n
meas tran up_idle_low avg i(Vup) from=50n to=64n
meas tran dn_idle avg i(Vdn) from=70n to=84n
meas tran up_cycle integ i(Vup) from=45n to=85n

let tpd_up = 1e9 * max(up_rise, up_fall)
let tpd_up_low = 1e9 * max(low_rise, low_fall)
let tpd_dn = 1e9 * max(dn_rise, dn_fall)
let up_static = 1e9 * max(abs(up_idle_high), abs(up_idle_low))
let dn_avin = 1e6 * abs(dn_idle)
let up_cycle_pc = 1e12 * abs(up_cycle)
echo "tpd_up_ns = $&tpd_up"
echo "tpd_up_low_vddl_ns = $&tpd_up_low"
echo "tpd_dn_ns = $&tpd_dn"
echo "up_static_na = $&up_static"
echo "dn_avin_ua = $&dn_avin"
echo "up_cycle_pc = $&up_cycle_pc"
.endc
.end
