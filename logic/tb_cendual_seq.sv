// Self-checking bench of the channel sequencer, run by Icarus Verilog.
`timescale 1ns / 1ps

module tb_cendual_seq;

  logic clk = 1'b0;
  logic rst_n, test, trip, armed, tdone;
  logic hs_on, ls_on, sw_a, sw_b, fw_on, tmr_run, sel_b, sns_en;

  int failures = 0;
  int pulses = 0;
  bit watch_unknown = 0;
  realtime edge_time, rise_time, width;
  logic expected_sel;

  cendual_seq dut (.*);

  wire [7:0] outputs = {hs_on, ls_on, sw_a, sw_b, fw_on, tmr_run, sel_b, sns_en};

  // CLOCK, rising edges at 50 ns + k x 250 ns
  initial begin
    #50;
    forever begin
      clk = 1'b1;
      #125 clk = 1'b0;
      #125;
    end
  end

  always @(posedge clk) edge_time = $realtime;

  // Blanking model of pwm_cmp: armed falls at every edge of sel_b and rises 10 ns later
  initial armed = 1'b0;
  always @(sel_b) begin
    armed = 1'b0;
    armed <= #10 1'b1;
  end

  // Reference for the channel owning the period
  always @(posedge clk or negedge rst_n)
    if (!rst_n) expected_sel <= 1'b0;
    else expected_sel <= ~expected_sel;

  // MONITORS
  always @(posedge hs_on) rise_time = $realtime;

  always @(negedge hs_on) begin
    width = $realtime - rise_time;
    pulses++;
  end

  always @(outputs)
    if (watch_unknown && $isunknown(outputs)) begin
      failures++;
      $display("FAIL unknown output %b at %0t", outputs, $realtime);
    end

  // EXPECTED OUTPUT WORDS
  function automatic logic [7:0] charge_word(logic s);
    return {1'b1, 1'b0, ~s, s, 1'b0, 1'b0, s, 1'b0};
  endfunction

  function automatic logic [7:0] discharge_word(logic s);
    return {1'b0, 1'b1, ~s, s, 1'b0, 1'b1, s, 1'b0};
  endfunction

  function automatic logic [7:0] freewheel_word(logic s);
    return {1'b0, 1'b1, 1'b0, 1'b0, 1'b1, 1'b0, s, 1'b0};
  endfunction

  localparam logic [7:0] OFF_WORD = 8'b0000_0000;
  localparam logic [7:0] TEST_WORD = 8'b1000_0001;

  task automatic check(string what, logic [7:0] expected);
    if (outputs !== expected) begin
      failures++;
      $display("FAIL %s at %0t: got %b, expected %b", what, $realtime, outputs, expected);
    end
  endtask

  task automatic check_true(string what, bit condition);
    if (!condition) begin
      failures++;
      $display("FAIL %s at %0t", what, $realtime);
    end
  endtask

  // One ordinary period, entered at its clock edge: trip at 40 ns, tdone at 140 ns
  task automatic normal_period(string what);
    #2 check({what, " charge"}, charge_word(expected_sel));
    #6 tdone = 1'b0;
    #32 trip = 1'b1;
    #2 check({what, " discharge"}, discharge_word(expected_sel));
    #18 trip = 1'b0;
    #80 tdone = 1'b1;
    #2 check({what, " freewheel"}, freewheel_word(expected_sel));
  endtask

  // STIMULUS
  initial begin
    int count_before;

    rst_n = 1'b1;
    test = 1'b0;
    trip = 1'b0;
    tdone = 1'b0;

    // reset, with clock edges while it is held and a release between edges
    #2 rst_n = 1'b0;
    #3 check("reset", OFF_WORD);
    check_true("no unknown output in reset", !$isunknown(outputs));
    watch_unknown = 1;
    @(posedge clk);
    #1 check("reset at edge", OFF_WORD);
    trip = 1'b1;
    tdone = 1'b1;
    test = 1'b1;
    @(posedge clk);
    #1 check("reset at edge with trip, tdone and test", OFF_WORD);
    trip = 1'b0;
    tdone = 1'b0;
    test = 1'b0;
    #100 rst_n = 1'b1;
    #5 check("released before first edge", OFF_WORD);
    #50 trip = 1'b1;
    #10 trip = 1'b0;
    check("trip before first edge", OFF_WORD);

    // normal periods, B then A
    @(posedge clk);
    normal_period("period B");
    check_true("first period is channel B", sel_b == 1'b1);
    @(posedge clk);
    normal_period("period A");

    // trip held high across the edge and through whole periods
    @(posedge clk);
    #2 check("held trip charge", charge_word(expected_sel));
    #6 tdone = 1'b0;
    #32 trip = 1'b1;
    #2 check("held trip discharge", discharge_word(expected_sel));
    repeat (2) begin
      @(posedge clk);
      count_before = pulses;
      #2 check("held trip charge at edge", charge_word(expected_sel));
      #9 check("held trip minimum width", discharge_word(expected_sel));
      check_true("held trip pulse of 10 ns", width > 9.9 && width < 10.1);
      #228 check("held trip discharge to edge", discharge_word(expected_sel));
      check_true("held trip one pulse", pulses - count_before == 1);
    end
    @(posedge clk);
    #11 check("held trip released", discharge_word(expected_sel));
    #89 trip = 1'b0;
    #40 tdone = 1'b1;
    #2 check("held trip freewheel", freewheel_word(expected_sel));

    // tdone from 2 ns before to 2 ns after the edge
    for (int offset = -2; offset <= 2; offset++) begin
      @(posedge clk);
      #2 check("tdone sweep charge", charge_word(expected_sel));
      #6 tdone = 1'b0;
      #32 trip = 1'b1;
      #2 check("tdone sweep discharge", discharge_word(expected_sel));
      #18 trip = 1'b0;
      fork
        #(190 + offset) tdone = 1'b1;
      join_none
      if (offset < 0) begin
        #(190 + offset + 0.5);
        check($sformatf("tdone %0d ns early freewheel", -offset), freewheel_word(expected_sel));
      end
      @(posedge clk);
      #0.5 check($sformatf("tdone at %0d ns, charge at edge", offset), charge_word(expected_sel));
      check_true($sformatf("tdone at %0d ns, hs_on rose at edge", offset), rise_time == edge_time);
      #2.5 check($sformatf("tdone at %0d ns, charge holds", offset), charge_word(expected_sel));
      count_before = pulses;
      #5 tdone = 1'b0;
      #32 trip = 1'b1;
      #2 check($sformatf("tdone at %0d ns, discharge", offset), discharge_word(expected_sel));
      check_true($sformatf("tdone at %0d ns, charge ends on trip", offset), pulses - count_before == 1);
      #18 trip = 1'b0;
      #80 tdone = 1'b1;
      #2 check($sformatf("tdone at %0d ns, freewheel", offset), freewheel_word(expected_sel));
    end

    // no trip: charge lasts to the edge, then a trip before armed is ignored
    // and the next period's charge ends on its first trip after armed
    @(posedge clk);
    count_before = pulses;
    #8 tdone = 1'b0;
    #241 check("no trip charge to edge", charge_word(expected_sel));
    @(posedge clk);
    #1 check("no trip next charge", charge_word(expected_sel));
    check_true("no trip keeps hs_on high across the edge", pulses == count_before);
    #4 trip = 1'b1;
    #3 trip = 1'b0;
    #2 check("trip before armed ignored", charge_word(expected_sel));
    #20 trip = 1'b1;
    #2 check("late charge ends on trip", discharge_word(expected_sel));
    #18 trip = 1'b0;

    // no tdone: discharge lasts to the edge
    #199 check("no tdone discharge to edge", discharge_word(expected_sel));
    @(posedge clk);
    #1 check("no tdone next charge", charge_word(expected_sel));
    #4 trip = 1'b1;
    #3 trip = 1'b0;
    #2 check("trip before armed ignored", charge_word(expected_sel));
    #30 trip = 1'b1;
    #20 trip = 1'b0;

    // test mode
    #20 test = 1'b1;
    #1 check("test", TEST_WORD);
    #80 tdone = 1'b1;
    repeat (2) begin
      @(posedge clk);
      #1 check("test at edge", TEST_WORD);
      #7 tdone = 1'b0;
      #32 trip = 1'b1;
      #2 check("test with trip", TEST_WORD);
      #18 trip = 1'b0;
      #80 tdone = 1'b1;
      #2 check("test with tdone", TEST_WORD);
    end
    #50 test = 1'b0;
    @(posedge clk);
    normal_period("after test");

    // reset while running
    #50 rst_n = 1'b0;
    #1 check("reset while running", OFF_WORD);
    @(posedge clk);
    #1 check("reset holds", OFF_WORD);
    rst_n = 1'b1;
    tdone = 1'b0;
    @(posedge clk);
    normal_period("after second reset");

    #20;
    $display("failures = %0d", failures);
    if (failures != 0) $fatal(1, "sequencer bench failed");
    $finish;
  end

endmodule
