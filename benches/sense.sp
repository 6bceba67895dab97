* sense: test mode with CLK stopped, 50 and 250 mA drawn from LX, codes 16 and 17
.include cells/cendual.spice
.include benches/board.inc
.model seq_core d_cosim simulation="$ROOT/build/logic/cendual_seq_cosim.so" delay=0.1n
.param dcr=1g clk_high=0 test_level=1.2 trim0_at=3.5u i_preset=0 iload1_preset=0m iload2_preset=0m vc_preset1=0.7 vc_preset2=0.75
.option xtrtol=7 gmin=1e-10
iload1 vo1 0 10m
iload2 vo2 0 10m
* LX current through MP: 50 mA, 250 mA at code 16, then 250 mA, 50 mA at code 17
itest lx 0 pwl(0 0 0.2u 0 0.3u 50m 1.5u 50m 1.6u 250m 5.5u 250m 5.6u 50m 7u 50m)
.include benches/preset.inc
.tran 1n 7u 0 10n uic
.control
run
meas tran s50 avg v(sns) from=1.2u to=1.5u
meas tran s250 avg v(sns) from=3.1u to=3.4u
meas tran s250b avg v(sns) from=5.1u to=5.4u
meas tran s50b avg v(sns) from=6.6u to=6.9u
let gain16 = (s250 - s50) / 0.2
let gain17 = (s250b - s50b) / 0.2
let gain_err_untrimmed_pct = (gain16 / 3.0 - 1) * 100
let gain_step_pct = (gain17 / gain16 - 1) * 100
echo "gain_v_per_a = $&gain16"
echo "gain_err_untrimmed_pct = $&gain_err_untrimmed_pct"
echo "gain_step_pct = $&gain_step_pct"
.endc
.end
