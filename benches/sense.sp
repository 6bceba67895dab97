* Board in test mode: inductor open, CLK stopped, TEST high, trim pins forced by the tester
.model seq_core d_cosim simulation="$ROOT/build/logic/cendual_seq_cosim.so" delay=0.1n
.param dcr=1g clk_high=0 test_level=1.2 trim0_at=1 i_preset=0 vc_preset1=0.7 vc_preset2=0.75
.param iload1_preset=10m iload2_preset=10m
.option xtrtol=2 gmin=1e-10

* RAIL LOADS
iload1 vo1 0 {iload1_preset}
iload2 vo2 0 {iload2_preset}

* Y PARKED
* With the inductor open, Y floats on the leakage of the output switches and the catch array,
* and runs stopped in the array at ff_hot. The tester grounds Y through 100 Ohm.
rpark y 0 100

* TRIM PINS
* The tester's drivers override the board's 1 kOhm straps, and trim0_at = 1 s keeps the
* board's own trim0 step out of the run.
.param code=16
.param trim_bit4={floor(code/16)}
.param trim_bit3={floor(code/8) - 2*floor(code/16)}
.param trim_bit2={floor(code/4) - 2*floor(code/8)}
.param trim_bit1={floor(code/2) - 2*floor(code/4)}
.param trim_bit0={code - 2*floor(code/2)}
vforce4 trim4 0 {vdd*trim_bit4}
vforce3 trim3 0 {vdd*trim_bit3}
vforce2 trim2 0 {vdd*trim_bit2}
vforce1 trim1 0 {vdd*trim_bit1}
vforce0 trim0 0 {vdd*trim_bit0}

.save v(sns)
