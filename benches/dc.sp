* dc: 30 mA on each rail, rail levels and control current
.include cells/cendual.spice
.include benches/board.inc
.model seq_core d_cosim simulation="$ROOT/build/logic/cendual_seq_cosim.so" delay=0.1n
* V_C starts at the model's steady state for these loads, typical corner at 3.3 V (make presets)
.param dcr=80m clk_high=1.2 test_level=0 trim0_at=1 i_preset=0 iload1_preset=30m iload2_preset=30m vc_preset1=0.733 vc_preset2=0.783
.option xtrtol=2 gmin=1e-10
iload1 vo1 0 30m
iload2 vo2 0 30m
.include benches/preset.inc
.tran 1n 25u 0 2n uic
* isense's PVIN draws, through the ammeters that benches/dc.py puts into its copy of the top level
.control
save i(v.xdut.vmis_pvin) i(v.xdut.vmis_k)
.endc
.include benches/record.inc
.control
let i_isense = i(v.xdut.vmis_pvin) + i(v.xdut.vmis_k)
wrdata isense.txt i_isense
.endc
.end
