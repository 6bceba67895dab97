* step_core: VO1 load steps 10 to 60 mA at 10 us with VO2 at 30 mA
.include cells/cendual.spice
.include benches/board.inc
.param i_preset=45m
.option method=gear reltol=1e-3
iload1 vo1 0 pwl(0 10m 10u 10m 10.1u 60m)
iload2 vo2 0 30m
.ic v(vc1)=1.2 v(vo1)=1.2 v(vc2)=1.8 v(vo2)=1.8
.tran 0.2n 25u uic
.control
set wr_singlescale
set wr_vecnames
save v(vo1) v(vo2) v(xdut.vcomp1) v(xdut.vcomp2) v(xdut.hs_on) v(xdut.fw_on) v(clk) v(y) v(lx) v(pvin) v(vc1) v(vc2) v(xdut.gp) v(xdut.gn) v(xdut.ga) v(xdut.gb) v(xdut.gf)
run
let vcomp1 = v(xdut.vcomp1)
let vcomp2 = v(xdut.vcomp2)
let hs_on = v(xdut.hs_on)
let fw_on = v(xdut.fw_on)
let gp = v(xdut.gp)
let gn = v(xdut.gn)
let ga = v(xdut.ga)
let gb = v(xdut.gb)
let gf = v(xdut.gf)
wrdata waves.txt vo1 vo2 vcomp1 vcomp2 hs_on fw_on clk y lx pvin vc1 vc2 gp gn ga gb gf
.endc
.end
