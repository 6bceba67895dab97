* Waveforms for benches/waves.py, with the names it reads
.control
set wr_singlescale
set wr_vecnames
save v(vo1) v(vo2) v(xdut.vcomp1) v(xdut.vcomp2) v(xdut.hs_on) v(xdut.fw_on) v(xdut.sel_a) v(clk) v(y) v(lx) v(pvin) v(avin) v(vc1) v(vc2) v(xdut.gp) v(xdut.gn) v(xdut.ga) v(xdut.gb) v(xdut.gf) i(vmpvin) i(vmavin) i(lind) @iload1[current] @iload2[current]
run
rusage accept rejected tranpoints traniter trantime
let vcomp1 = v(xdut.vcomp1)
let vcomp2 = v(xdut.vcomp2)
let hs_on = v(xdut.hs_on)
let fw_on = v(xdut.fw_on)
let sel = v(xdut.sel_a)
let gp = v(xdut.gp)
let gn = v(xdut.gn)
let ga = v(xdut.ga)
let gb = v(xdut.gb)
let gf = v(xdut.gf)
let i_pvin = i(vmpvin)
let i_avin = i(vmavin)
let i_l = i(lind)
let i_load1 = @iload1[current]
let i_load2 = @iload2[current]
wrdata waves.txt vo1 vo2 vcomp1 vcomp2 hs_on fw_on sel clk y lx pvin avin vc1 vc2 gp gn ga gb gf i_pvin i_avin i_l i_load1 i_load2
.endc
