* channel 0 is A (core), 1 is B (I/O); v_c is the selected channel's V_C
.param chan=$chan i_edge=$i_edge v_c=$v_c
.param v_other=0.8 t_edge=60n

* SUPPLIES, as the converter benches feed the macro
Vsup sup 0 {vdd}
Rsrc sup board 10m
Cboard board cb1 10u
Rcb cb1 0 5m
Rsup_p board sp1 20m
Lsup_p sp1 pvin 1n
Rsup_a board sa1 20m
Lsup_a sa1 avin 1n
Vvddl vddl 0 1.2
Vvc1 vc1 0 1.2
Vvc2 vc2 0 1.8
Xbias avin 0 ib_isense ib_ramp ib_pwm avin avin avin avin avin avin bias

* SEQUENCER OUTPUTS AT VDDL
* FREEWHEEL of the other channel until t_edge, then CHARGE of this one. hs_on is held, so the
* trip is read open loop, and it cannot depend on what MP does after it.
.param sel_b_after={chan < 0.5 ? 0 : 1.2}
Vhs hs_step 0 pwl(0 1.2 {t_edge} 1.2 {t_edge + 0.2n} 0)
Vls ls_step 0 pwl(0 0 {t_edge} 0 {t_edge + 0.2n} 1.2)
Vsel sel_step 0 pwl(0 {sel_b_after} {t_edge} {sel_b_after} {t_edge + 0.2n} {1.2 - sel_b_after})
Xhs_drive hs_on hs_step vddl 0 sg13g2_inv_1
Xls_drive ls_on ls_step vddl 0 sg13g2_inv_1
Xsel_drive sel_b sel_step vddl 0 sg13g2_inv_1

* LEVEL SHIFTERS
Xup_hs_p hs_on hs_p vddl pvin 0 lvl_up
Xup_ls_p ls_on ls_p vddl pvin 0 lvl_up
Xup_hs_a hs_on hs_a vddl avin 0 lvl_up
Xup_sel sel_b sel_a vddl avin 0 lvl_up
Cw_hs_p hs_p 0 30f
Cw_ls_p ls_p 0 30f
Cw_hs_a hs_a 0 30f
Cw_sel sel_a 0 30f

* OUTPUT SWITCH GATES
* Sources in place of drv_out, which the model bench does not list: MF opens 3 ns after the edge,
* as MN does, and the channel's switch closes 2 ns later, the model's own Y dead time.
.param ga_after={chan < 0.5 ? vdd : 0} gb_after={chan < 0.5 ? vdd : 0}
Vga ga_s 0 pwl(0 0 {t_edge + 5n} 0 {t_edge + 5.5n} {ga_after})
Vgb gb_s 0 pwl(0 {vdd} {t_edge + 5n} {vdd} {t_edge + 5.5n} {gb_after})
Vgf gf_s 0 pwl(0 {vdd} {t_edge + 3n} {vdd} {t_edge + 3.5n} 0)
Rga ga_s ga 5
Rgb gb_s gb 5
Rgf gf_s gf 5

* DRIVER, POWER STAGE AND INDUCTOR
Xdrv pvin 0 hs_p ls_p gp gn drv_hsls
Xpwr pvin 0 lx y vc1 vc2 gp gn ga gb gf pvin_k lx_k y_k pwr_stage
Lind lx lmid 2.2u
Rdcr lpre y 80m
* Vpre builds i_edge in the freewheel loop before the edge. The operating point is taken without
* inductor current, because one with 150 mA forced across the inductor did not converge at ss_cold.
.param v_pre=10 t_pre={i_edge * 2.2u / v_pre}
Vpre lpre lmid pwl(0 0 5n 0 5.1n {v_pre} {5.1n + t_pre} {v_pre} {5.2n + t_pre} 0)

* SENSE, RAMP AND COMPARATOR, TRIM CODE 16
Rt4 avin trim4 1k
Rt3 trim3 0 1k
Rt2 trim2 0 1k
Rt1 trim1 0 1k
Rt0 trim0 0 1k
Xsense pvin avin 0 gp pvin_k lx_k hs_a 0 trim4 trim3 trim2 trim1 trim0 ib_isense vsense sns isense
Rsns sns 0 1meg
Xramp avin 0 hs_a 0 ib_ramp vsense ramp
Vca vcomp1 0 {chan < 0.5 ? v_c : v_other}
Vcb vcomp2 0 {chan < 0.5 ? v_other : v_c}
Xpwm avin 0 vsense vcomp1 vcomp2 sel_a ib_pwm trip armed pwm_cmp
Cw_vsense vsense 0 50f
Cw_vcomp1 vcomp1 0 50f
Cw_vcomp2 vcomp2 0 50f

* INTO THE SEQUENCER
Xdn_trip trip trip_l avin vddl 0 lvl_dn
Xdn_armed armed armed_l avin vddl 0 lvl_dn
Xin_trip trip_b trip_l vddl 0 sg13g2_inv_1
Xin_armed armed_b armed_l vddl 0 sg13g2_inv_1
Cw_trip trip_l 0 30f
Cw_armed armed_l 0 30f

.option method=gear reltol=1e-4
.control
save v(hs_on) v(trip_l) v(armed_l) i(lind)
tran 0.1n $stop
meas tran charge_edge when v(hs_on)=0.6 rise=1
meas tran charge_armed when v(armed_l)=0.6 rise=1 td=$&charge_edge
meas tran charge_trip when v(trip_l)=0.6 rise=1 td=$&charge_edge
meas tran charge_current find i(lind) at=$&charge_edge
echo "charge_edge = $&charge_edge"
echo "charge_armed = $&charge_armed"
echo "charge_trip = $&charge_trip"
echo "charge_current = $&charge_current"
.endc
