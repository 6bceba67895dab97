.subckt seq vddl gnd clk en test trip armed tdone hs_on ls_on sw_a sw_b fw_on tmr_run sel_b sns_en

* INPUT INVERTERS
Xin_clk clk_n clk vddl gnd sg13g2_inv_1
Xin_en en_n en vddl gnd sg13g2_inv_1
Xin_test test_n test vddl gnd sg13g2_inv_1

* BRIDGES AND SEQUENCER
* trip, armed and tdone arrive from the kit inverter that ends each lvl_dn and are taken as
* they are. Every other pin has a kit inverter here, so those bits are taken and given inverted.
* Model seq_core is defined by each deck, because only the deck text gets $ROOT
* replaced and d_cosim opens its library relative to the run folder.
Ain [clk_n en_n test_n trip armed tdone] [clk_d en_d test_d trip_d armed_d tdone_d] seq_adc
Acore [~clk_d ~en_d ~test_d trip_d armed_d tdone_d] [~hs_d ~ls_d ~sw_a_d ~sw_b_d ~fw_d ~tmr_d ~sel_d ~sns_d] seq_core
Aout [hs_d ls_d sw_a_d sw_b_d fw_d tmr_d sel_d sns_d] [hs_n ls_n sw_a_n sw_b_n fw_n tmr_n sel_n sns_n] seq_dac

.model seq_adc adc_bridge in_low=0.6 in_high=0.6 rise_delay=0.1n fall_delay=0.1n
.model seq_dac dac_bridge out_low=0 out_high=1.2 out_undef=0.6 t_rise=0.1n t_fall=0.1n

* OUTPUT INVERTERS
Xout_hs hs_on hs_n vddl gnd sg13g2_inv_1
Xout_ls ls_on ls_n vddl gnd sg13g2_inv_1
Xout_sw_a sw_a sw_a_n vddl gnd sg13g2_inv_1
Xout_sw_b sw_b sw_b_n vddl gnd sg13g2_inv_1
Xout_fw fw_on fw_n vddl gnd sg13g2_inv_1
Xout_tmr tmr_run tmr_n vddl gnd sg13g2_inv_1
Xout_sel sel_b sel_n vddl gnd sg13g2_inv_1
Xout_sns sns_en sns_n vddl gnd sg13g2_inv_1

.ends
