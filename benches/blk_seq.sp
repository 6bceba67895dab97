* blk_seq: sequencer in d_cosim behind its kit cells, fed through lvl_dn
.model seq_core d_cosim simulation="$ROOT/build/logic/cendual_seq_cosim.so" delay=0.1n
.option method=gear reltol=1e-4

* SUPPLIES
Vvddl vddl 0 1.2
Vavin avin 0 {vdd}

* CLOCK AND ENABLE
* Rising clock edges at 50 ns plus k x 250 ns. The enable pulses low after time zero,
* so every flip-flop of the sequencer sees a reset edge.
Vclk clk_source 0 pulse(0 1.2 49n 2n 2n 123n 250n)
Rclk clk_source clk 50
Ven en 0 pwl(0 1.2 2n 1.2 2.5n 0 20n 0 20.5n 1.2)
Vtest test 0 0

* AVIN-LEVEL EVENTS
* armed falls after each edge and rises 10 ns later. The trip of the third period is held
* high through the fourth, which must give one minimum-width CHARGE there.
Varmed armed_source 0 pulse({vdd} 0 52n 0.5n 0.5n 10n 250n)
Vtrip trip_source 0 pwl(0 0 110n 0 110.5n {vdd} 130n {vdd} 130.5n 0
+ 380n 0 380.5n {vdd} 400n {vdd} 400.5n 0
+ 650n 0 650.5n {vdd} 1000n {vdd} 1000.5n 0
+ 1120n 0 1120.5n {vdd} 1140n {vdd} 1140.5n 0
+ 1370n 0 1370.5n {vdd} 1390n {vdd} 1390.5n 0)
Vtdone tdone_source 0 pwl(0 0 200n 0 200.5n {vdd} 210n {vdd} 210.5n 0
+ 470n 0 470.5n {vdd} 480n {vdd} 480.5n 0
+ 750n 0 750.5n {vdd} 760n {vdd} 760.5n 0
+ 1220n 0 1220.5n {vdd} 1230n {vdd} 1230.5n 0
+ 1470n 0 1470.5n {vdd} 1480n {vdd} 1480.5n 0)
Rarmed armed_source armed_a 1k
Rtrip trip_source trip_a 1k
Rtdone tdone_source tdone_a 1k

* LEVEL SHIFTERS INTO THE SEQUENCER
Xdn_trip trip_a trip avin vddl 0 lvl_dn
Xdn_armed armed_a armed avin vddl 0 lvl_dn
Xdn_tdone tdone_a tdone avin vddl 0 lvl_dn

* SEQUENCER, each output loaded by a level shifter input
Xseq vddl 0 clk en test trip armed tdone hs_on ls_on sw_a sw_b fw_on tmr_run sel_b sns_en seq
Xup_hs hs_on hs_p vddl avin 0 lvl_up
Xup_ls ls_on ls_p vddl avin 0 lvl_up
Xup_sw_a sw_a sw_a_p vddl avin 0 lvl_up
Xup_sw_b sw_b sw_b_p vddl avin 0 lvl_up
Xup_fw fw_on fw_p vddl avin 0 lvl_up
Xup_tmr tmr_run tmr_p vddl avin 0 lvl_up
Xup_sel sel_b sel_p vddl avin 0 lvl_up
Xup_sns sns_en sns_p vddl avin 0 lvl_up

.control
save v(clk) v(hs_on) v(ls_on) v(fw_on) v(tmr_run) v(sel_b) v(trip_source) v(hs_p) i(Vvddl)
tran 0.1n 1540n

* count rising crossings of 0.6 V between neighbouring time points
let points = length(time)
let last = points - 1
let before = v(hs_on)[0,last - 1] gt 0.6
let after = v(hs_on)[1,last] gt 0.6
let hs_starts = mean(after gt before) * last
let before = v(clk)[0,last - 1] gt 0.6
let after = v(clk)[1,last] gt 0.6
let clk_starts = mean(after gt before) * last
echo "hs_pulses = $&hs_starts"
echo "clk_edges = $&clk_starts"

* shortest CHARGE, in the fourth period with trip held high
meas tran hs_min trig v(hs_on) val=0.6 rise=4 targ v(hs_on) val=0.6 fall=4
* trip path through lvl_dn and the sequencer, second period
meas tran trip_delay trig v(trip_source) val=1.65 rise=2 targ v(hs_on) val=0.6 fall=2
* clock edge to hs_on at VDDL and at AVIN, first period
meas tran clk_to_hs trig v(clk) val=0.6 rise=1 targ v(hs_on) val=0.6 rise=1
meas tran vddl_avg avg i(Vvddl) from=50n to=1540n

let hs_min_ns = hs_min * 1e9
let trip_to_hs_ns = trip_delay * 1e9
let clk_to_hs_ns = clk_to_hs * 1e9
let vddl_ua = -vddl_avg * 1e6
echo "hs_min_ns = $&hs_min_ns"
echo "trip_to_hs_ns = $&trip_to_hs_ns"
echo "clk_to_hs_ns = $&clk_to_hs_ns"
echo "vddl_ua = $&vddl_ua"
.endc
.end
