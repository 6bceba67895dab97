* cendual top level: wires the leaf cells and carries the estimated wire loads
.subckt cendual pvin avin gnd lx y vc1 vc2 vo1 vo2 vddl clk en test trim4 trim3 trim2 trim1 trim0 vref sns

* SEQUENCER
xseq vddl gnd clk en test trip_l armed_l tdone_l hs_on ls_on sw_a sw_b fw_on tmr_run sel_b sns_en seq

* LEVEL SHIFTERS TO PVIN
xup_hs_p hs_on hs_p vddl pvin gnd lvl_up
xup_ls_p ls_on ls_p vddl pvin gnd lvl_up
xup_sw_a sw_a sw_a_p vddl pvin gnd lvl_up
xup_sw_b sw_b sw_b_p vddl pvin gnd lvl_up
xup_fw fw_on fw_p vddl pvin gnd lvl_up

* LEVEL SHIFTERS TO AVIN
xup_hs_a hs_on hs_a vddl avin gnd lvl_up
xup_sel sel_b sel_a vddl avin gnd lvl_up
xup_tmr tmr_run tmr_a vddl avin gnd lvl_up
xup_sns sns_en sns_a vddl avin gnd lvl_up

* LEVEL SHIFTERS TO VDDL
xdn_trip trip trip_l avin vddl gnd lvl_dn
xdn_armed armed armed_l avin vddl gnd lvl_dn
xdn_tdone tdone tdone_l avin vddl gnd lvl_dn

* POWER PATH
xdrv pvin gnd hs_p ls_p gp gn drv_hsls
xdrvo pvin gnd sw_a_p sw_b_p fw_p ga gb gf drv_out
xpwr pvin gnd lx y vc1 vc2 gp gn ga gb gf pvin_k lx_k y_k pwr_stage

* CURRENT SENSE AND PWM
xisense pvin avin gnd gp pvin_k lx_k hs_a sns_a trim4 trim3 trim2 trim1 trim0 ib_isense vsense sns isense
xramp avin gnd hs_a sns_a ib_ramp vsense ramp
xpwm avin gnd vsense vcomp1 vcomp2 sel_a ib_pwm trip armed pwm_cmp

* REGULATION LOOPS
xea1 avin gnd vref inn1 vcomp1 ib_ea1 ea
xfb1 vo1 inn1 vcomp1 gnd fb_core
xea2 avin gnd vref inn2 vcomp2 ib_ea2 ea
xfb2 vo2 inn2 vcomp2 gnd fb_io

* LOAD SENSE, TIMER AND RETURN DETECTOR
xls1 avin gnd vc1 vo1 ib_ls1 isen_a lsense
xls2 avin gnd vc2 vo2 ib_ls2 isen_b lsense
xtimer avin gnd vref sel_a tmr_a isen_a isen_b ib_timer ret tdone timer
xretdet avin gnd lx_k y_k sel_a hs_a ib_retdet ret retdet

* BIAS
xbias avin gnd ib_isense ib_ramp ib_pwm ib_ea1 ib_ea2 ib_ls1 ib_ls2 ib_timer ib_retdet bias

* WIRE LOAD ESTIMATES
* Logic nets about 300 um of Metal2 at 0.1 fF/um, the vsense and V_C runs about 500 um.
Cw_hs_p hs_p gnd 30f
Cw_ls_p ls_p gnd 30f
Cw_sw_a sw_a_p gnd 30f
Cw_sw_b sw_b_p gnd 30f
Cw_fw fw_p gnd 30f
Cw_hs_a hs_a gnd 30f
Cw_sel sel_a gnd 30f
Cw_tmr tmr_a gnd 30f
Cw_sns sns_a gnd 30f
Cw_trip trip_l gnd 30f
Cw_armed armed_l gnd 30f
Cw_tdone tdone_l gnd 30f
Cw_vsense vsense gnd 50f
Cw_vcomp1 vcomp1 gnd 50f
Cw_vcomp2 vcomp2 gnd 50f
Cw_isen_a isen_a gnd 50f
Cw_isen_b isen_b gnd 50f
Cw_ret ret gnd 30f
.ends cendual
