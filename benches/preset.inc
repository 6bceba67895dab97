* Rails, reference filters and compensation nodes near their working levels
* A cap_cmim holds its charge on its inner node 1, so that node is preset too. The drawn
* timer's capacitors carry the extraction's instance names, so they start empty and the
* timer's reference loop starts from zero in every run.
.ic v(vc1)={vc1_preset} v(vo1)=1.2 v(vc2)={vc2_preset} v(vo2)=1.8
.ic v(xdut.xea1.vref_f)=0.6 v(xdut.xea1.xcf.1)=0.6
.ic v(xdut.xea2.vref_f)=0.6 v(xdut.xea2.xcf.1)=0.6
.ic v(xdut.xtimer.vref_f)=0.6
.ic v(xdut.inn1)=0.6 v(xdut.inn2)=0.6
.ic v(xdut.vcomp1)={vc_preset1} v(xdut.xfb1.nz)={vc_preset1} v(xdut.xfb1.xcz.1)={vc_preset1} v(xdut.xfb1.xcp.1)={vc_preset1}
.ic v(xdut.vcomp2)={vc_preset2} v(xdut.xfb2.nz)={vc_preset2} v(xdut.xfb2.xcz.1)={vc_preset2} v(xdut.xfb2.xcp.1)={vc_preset2}
.ic v(xdut.xea1.d2)=0.81 v(xdut.xea1.xcc.1)=0.81 v(xdut.xea2.d2)=0.81 v(xdut.xea2.xcc.1)=0.81
.ic v(xdut.xtimer.o)=0.91
.ic v(xdut.xtimer.gy)=2.26 v(xdut.xtimer.g2)=2.26
* The bias cell and the amplifiers start from zero with the supplies at time zero. Their tails
* rise by about 1.4 V and couple 20 mV into each amplifier's reference filter through the
* input pair's gate, which takes 1 us to decay and winds the integrators up by about 0.2 V of
* V_C at ss_cold before the loops act. The board holds each filtered reference at VREF through
* 1 kOhm while the bias starts, and lets go smoothly from 60 to 80 ns, before the first clock
* edge.
vhold hold 0 pwl(0 1 60n 1 80n 0)
bhold_ea1 xdut.xea1.vref_f vref0 i=(v(xdut.xea1.vref_f) - v(vref0)) * 1e-3 * v(hold)
bhold_ea2 xdut.xea2.vref_f vref0 i=(v(xdut.xea2.vref_f) - v(vref0)) * 1e-3 * v(hold)
