* Board around the macro: supplies, inductor, output capacitors, clock, reference and trim

* SUPPLY
* 3.3 V with 10 uF (5 mOhm) on the board, then 20 mOhm and 1 nH to each supply pin
vsup sup 0 {vdd}
rsrc sup board 10m
cboard board cb1 10u ic={vdd}
rcb cb1 0 5m
rsup_p board sp1 20m
lsup_p sp1 sp2 1n
vmpvin sp2 pvin 0
rsup_a board sa1 20m
lsup_a sa1 sa2 1n
vmavin sa2 avin 0

* INDUCTOR AND OUTPUT CAPACITORS
* Each VC starts above its rail by the starting load across lsense's 0.25 Ohm, so the
* error amplifiers do not wind up on a dip that only the preset made.
.param vc1_preset={1.2 + 0.25*iload1_preset} vc2_preset={1.8 + 0.25*iload2_preset}
* dcr = 80m on the board, open for the production tester
lind lx lmid 2.2u ic={i_preset}
rdcr lmid y {dcr}
cvc1 vc1 c1a 4.7u ic={vc1_preset}
rc1 c1a c1b 5m
lc1 c1b 0 0.5n
cvc2 vc2 c2a 4.7u ic={vc2_preset}
rc2 c2a c2b 5m
lc2 c2b 0 0.5n
cvo1 vo1 0 100n
cvo2 vo2 0 100n

* CLOCK, ENABLE, TEST
* CLK at VDDL levels through 50 ohm with 2 ns edges, EN released after a reset pulse.
* clk_high = 0 stops the clock for test mode.
vclk clk0 0 pulse(0 {clk_high} 100n 2n 2n 123n 250n)
rclk clk0 clk 50
ven en0 0 pwl(0 0 50n 0 52n 1.2)
ren en0 en 50
vtest test0 0 {test_level}
rtest test0 test 50

* REFERENCE AND TRIM
* Code 16, and 17 from trim0_at on
vref vref0 0 0.6
rvref vref0 vref 200
rtrim4 avin trim4 1k
rtrim3 trim3 0 1k
rtrim2 trim2 0 1k
rtrim1 trim1 0 1k
rtrim0 trim0 0 1k
vtrim0 trim0_src 0 pwl(0 0 {trim0_at} 0 {trim0_at + 10n} {vdd})
rtrim0_src trim0_src trim0 100

* MACRO
* VDDL is tied to VO1 on the board
xdut pvin avin 0 lx y vc1 vc2 vo1 vo2 vo1 clk en test trim4 trim3 trim2 trim1 trim0 vref sns cendual
rsns sns 0 1meg
