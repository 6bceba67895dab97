// Packs the sequencer ports into one vector each way for d_cosim, whose Verilator build reorders ports.
module cendual_seq_cosim (
  input  wire [5:0] pins_in,   // clk en test trip armed tdone, MSB first
  output wire [7:0] pins_out   // hs_on ls_on sw_a sw_b fw_on tmr_run sel_b sns_en, MSB first
);

  cendual_seq core (
    .clk     (pins_in[5]),
    .rst_n   (pins_in[4]),
    .test    (pins_in[3]),
    .trip    (pins_in[2]),
    .armed   (pins_in[1]),
    .tdone   (pins_in[0]),
    .hs_on   (pins_out[7]),
    .ls_on   (pins_out[6]),
    .sw_a    (pins_out[5]),
    .sw_b    (pins_out[4]),
    .fw_on   (pins_out[3]),
    .tmr_run (pins_out[2]),
    .sel_b   (pins_out[1]),
    .sns_en  (pins_out[0])
  );

endmodule
