// Reference model of the channel sequencer for the self-checking bench, written as a state machine on input events.
`timescale 1ns / 1ps
module cendual_seq_model (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       test,
  input  logic       trip,
  input  logic       armed,
  input  logic       tdone,
  output logic [7:0] word   // hs_on ls_on sw_a sw_b fw_on tmr_run sel_b sns_en
);

  typedef enum {OFF, WAIT_EDGE, CHARGE, DISCHARGE, FREEWHEEL} state_t;

  state_t state = OFF;
  logic   channel_b = 1'b0;
  logic   armed_seen = 1'b0;

  // RESET
  always @(rst_n)
    if (rst_n !== 1'b1) begin
      state = OFF;
      channel_b = 1'b0;
      armed_seen = 1'b0;
    end else begin
      state = WAIT_EDGE;
    end

  // CLOCK EDGE
  // The edge starts a new period whatever state the old one was in.
  always @(posedge clk)
    if (rst_n === 1'b1) begin
      channel_b = ~channel_b;
      armed_seen = 1'b0;
      state = CHARGE;
    end

  // EVENTS
  always @(posedge armed)
    if (state == CHARGE) begin
      armed_seen = 1'b1;
      if (trip === 1'b1) state = DISCHARGE;
    end

  always @(posedge trip)
    if (state == CHARGE && armed_seen) state = DISCHARGE;

  always @(posedge tdone)
    if (state == DISCHARGE) state = FREEWHEEL;

  // OUTPUT WORD
  always_comb begin
    word = 8'b0000_0000;
    if (rst_n === 1'b1 && test === 1'b1) begin
      word = 8'b1000_0001;
    end else if (rst_n === 1'b1) begin
      case (state)
        CHARGE:    word = {1'b1, 1'b0, ~channel_b, channel_b, 1'b0, 1'b0, channel_b, 1'b0};
        DISCHARGE: word = {1'b0, 1'b1, ~channel_b, channel_b, 1'b0, 1'b1, channel_b, 1'b0};
        FREEWHEEL: word = {1'b0, 1'b1, 1'b0, 1'b0, 1'b1, 1'b0, channel_b, 1'b0};
        default:   word = 8'b0000_0000;
      endcase
    end
  end

endmodule
