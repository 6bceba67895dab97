// Channel sequencer of the dual-output buck: one CHARGE, DISCHARGE and FREEWHEEL per clock period.
`timescale 1ns / 1ps
module cendual_seq (
  input  logic clk,
  input  logic rst_n,
  input  logic test,
  input  logic trip,
  input  logic armed,
  input  logic tdone,
  output logic hs_on,
  output logic ls_on,
  output logic sw_a,
  output logic sw_b,
  output logic fw_on,
  output logic tmr_run,
  output logic sel_b,
  output logic sns_en
);

  logic reset;
  logic started;
  logic phase;              // 0: channel A owns the period
  logic clear_a, clear_b;

  logic armed_a, armed_b;
  logic early_a, early_b;   // trip already high when armed rose
  logic tripped_a, tripped_b;
  logic done_a, done_b;

  logic charge_end, discharge_end;
  logic charge, discharge, freewheel;
  logic run;

  // PERIOD
  // The clears come from always_comb, which runs once at time zero after the flip-flops'
  // processes have started. A reset held low from time zero, as d_cosim holds it, then still
  // gives the clears an edge, where a plain assign or rst_n itself would leave every
  // flip-flop in its start state until the first clock edge.
  always_comb reset = ~rst_n;

  always_ff @(posedge clk or posedge reset)
    if (reset) begin
      started <= 1'b0;
      phase   <= 1'b0;
    end else begin
      started <= 1'b1;
      phase   <= ~phase;
    end

  // Each channel's event flags are held clear for the whole of the other channel's
  // period, so the toggle of phase at the clock edge clears them with no pulse and
  // an event that coincides with the edge is lost rather than carried into the new period.
  always_comb clear_a = reset | phase;
  always_comb clear_b = reset | ~phase;

  // ARMED AND EARLY TRIP
  always_ff @(posedge armed or posedge clear_a)
    if (clear_a) begin
      armed_a <= 1'b0;
      early_a <= 1'b0;
    end else begin
      armed_a <= 1'b1;
      early_a <= early_a | trip;
    end

  always_ff @(posedge armed or posedge clear_b)
    if (clear_b) begin
      armed_b <= 1'b0;
      early_b <= 1'b0;
    end else begin
      armed_b <= 1'b1;
      early_b <= early_b | trip;
    end

  // TRIP AFTER ARMED
  always_ff @(posedge trip or posedge clear_a)
    if (clear_a) tripped_a <= 1'b0;
    else if (armed_a) tripped_a <= 1'b1;

  always_ff @(posedge trip or posedge clear_b)
    if (clear_b) tripped_b <= 1'b0;
    else if (armed_b) tripped_b <= 1'b1;

  // TIMER DONE
  always_ff @(posedge tdone or posedge clear_a)
    if (clear_a) done_a <= 1'b0;
    else if (discharge) done_a <= 1'b1;

  always_ff @(posedge tdone or posedge clear_b)
    if (clear_b) done_b <= 1'b0;
    else if (discharge) done_b <= 1'b1;

  // STATE
  // The two channels' flags are ORed, not selected by phase. The other channel's flags are
  // held clear all period, so the result is the same, and a CHARGE that runs on across the
  // edge cannot glitch. A phase mux synthesised with a static hazard there.
  assign charge_end = early_a | tripped_a | early_b | tripped_b;
  assign discharge_end = done_a | done_b;

  assign charge    = started & ~charge_end;
  assign discharge = started & charge_end & ~discharge_end;
  assign freewheel = started & charge_end & discharge_end;

  // OUTPUTS
  assign run = rst_n & ~test;

  assign hs_on   = rst_n & (test | charge);
  assign ls_on   = run & (discharge | freewheel);
  assign sw_a    = run & ~phase & (charge | discharge);
  assign sw_b    = run & phase & (charge | discharge);
  assign fw_on   = run & freewheel;
  assign tmr_run = run & discharge;
  assign sel_b   = run & phase;
  assign sns_en  = rst_n & test;

endmodule
