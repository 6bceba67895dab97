* step_core: VO1 load steps 10 to 60 mA at 10 us with VO2 at 30 mA
.include cells/cendual.spice
.include benches/board.inc
.model seq_core d_cosim simulation="$ROOT/build/logic/cendual_seq_cosim.so" delay=0.1n
* V_C starts at the model's steady state for these loads, typical corner at 3.3 V (make presets)
.param dcr=80m clk_high=1.2 test_level=0 trim0_at=1 i_preset=0 iload1_preset=10m iload2_preset=30m vc_preset1=0.536 vc_preset2=0.812
.option xtrtol=2 gmin=1e-10
iload1 vo1 0 pwl(0 10m 10u 10m 10.1u 60m)
iload2 vo2 0 30m
.include benches/preset.inc
.tran 1n 25u 0 2n uic
.include benches/record.inc
.end
