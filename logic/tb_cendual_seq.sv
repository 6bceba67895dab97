// Self-checking bench of the channel sequencer against its reference model, run by Icarus Verilog.
`timescale 1ns / 1ps

module tb_cendual_seq;

  // INPUTS
  // rst_n is low from time zero with no edge, as d_cosim holds it, so the flip-flops
  // start from whatever the reset gives them without a clock edge.
  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic test = 1'b0;
  logic trip = 1'b0;
  logic armed = 1'b0;
  logic tdone = 1'b0;

  logic [7:0] expected, rtl_word;

  int failures = 0;
  bit follow_clock = 1'b0;        // armed falls after each edge and rises at the end of blanking
  realtime blanking = 10.0;
  string section = "start";

  // MODEL AND DESIGNS
  cendual_seq_model model (.clk, .rst_n, .test, .trip, .armed, .tdone, .word(expected));

  cendual_seq rtl (
    .clk, .rst_n, .test, .trip, .armed, .tdone,
    .hs_on(rtl_word[7]), .ls_on(rtl_word[6]), .sw_a(rtl_word[5]), .sw_b(rtl_word[4]),
    .fw_on(rtl_word[3]), .tmr_run(rtl_word[2]), .sel_b(rtl_word[1]), .sns_en(rtl_word[0])
  );

`ifdef GATE_LEVEL
  logic [7:0] gate_word;

  cendual_seq_gate gate (
    .clk, .rst_n, .test, .trip, .armed, .tdone,
    .hs_on(gate_word[7]), .ls_on(gate_word[6]), .sw_a(gate_word[5]), .sw_b(gate_word[4]),
    .fw_on(gate_word[3]), .tmr_run(gate_word[2]), .sel_b(gate_word[1]), .sns_en(gate_word[0])
  );
`endif

  // CLOCK, rising edges at 50 ns + k x 250 ns
  initial begin
    #50;
    forever begin
      clk = 1'b1;
      #125 clk = 1'b0;
      #125;
    end
  end

  always @(posedge clk)
    if (follow_clock) begin
      armed <= #0.5 1'b0;
      armed <= #(blanking) 1'b1;
    end

  // EXPECTED WORDS
  localparam logic [7:0] OFF_WORD = 8'b0000_0000;
  localparam logic [7:0] TEST_WORD = 8'b1000_0001;

  function automatic logic [7:0] charge_word(logic b);
    return {1'b1, 1'b0, ~b, b, 1'b0, 1'b0, b, 1'b0};
  endfunction

  function automatic logic [7:0] discharge_word(logic b);
    return {1'b0, 1'b1, ~b, b, 1'b0, 1'b1, b, 1'b0};
  endfunction

  function automatic logic [7:0] freewheel_word(logic b);
    return {1'b0, 1'b1, 1'b0, 1'b0, 1'b1, 1'b0, b, 1'b0};
  endfunction

  // COMPARISON
  function automatic string inputs_text();
    return $sformatf("clk %b rst_n %b test %b trip %b armed %b tdone %b",
                     clk, rst_n, test, trip, armed, tdone);
  endfunction

  task automatic compare(string who, logic [7:0] got, logic [7:0] want, string what);
    if ($isunknown(got)) begin
      failures++;
      $display("FAIL %s unknown output %b at %0.3f ns (%s, %s)", who, got, $realtime, what, inputs_text());
    end else if (got !== want) begin
      failures++;
      $display("FAIL %s output %b, expected %b at %0.3f ns (%s, %s)",
               who, got, want, $realtime, what, inputs_text());
    end
  endtask

  // Every design against the model, 20 ps after every input change
  task automatic compare_designs(string what);
    compare("rtl", rtl_word, expected, what);
`ifdef GATE_LEVEL
    compare("gate", gate_word, expected, what);
`endif
  endtask

  always @(clk or rst_n or test or trip or armed or tdone) begin
    #0.02 compare_designs(section);
  end

  // A directed expectation, written by hand, holds for the model as well
  task automatic expect_word(string what, logic [7:0] want);
    compare("model", expected, want, what);
    compare_designs(what);
  endtask

  // HS_ON PULSES
  // Rising edges of hs_on are counted for each design and the model, so a glitch between
  // two comparisons shows as an extra pulse.
  int model_pulses = 0, rtl_pulses = 0, gate_pulses = 0;
  int model_seen = 0, rtl_seen = 0, gate_seen = 0;

  always @(posedge expected[7]) model_pulses++;
  always @(posedge rtl_word[7]) rtl_pulses++;
`ifdef GATE_LEVEL
  always @(posedge gate_word[7]) gate_pulses++;
`endif

  always @(clk or rst_n or test or trip or armed or tdone) begin
    #0.03;
    if (rtl_pulses - rtl_seen != model_pulses - model_seen) begin
      failures++;
      $display("FAIL rtl gave %0d hs_on pulses, expected %0d, before %0.3f ns (%s)",
               rtl_pulses - rtl_seen, model_pulses - model_seen, $realtime, section);
    end
`ifdef GATE_LEVEL
    if (gate_pulses - gate_seen != model_pulses - model_seen) begin
      failures++;
      $display("FAIL gate gave %0d hs_on pulses, expected %0d, before %0.3f ns (%s)",
               gate_pulses - gate_seen, model_pulses - model_seen, $realtime, section);
    end
`endif
    model_seen = model_pulses;
    rtl_seen = rtl_pulses;
    gate_seen = gate_pulses;
  end

  task automatic expect_pulses(string what, int count_before, int count);
    if (model_pulses - count_before != count) begin
      failures++;
      $display("FAIL model gave %0d hs_on pulses, expected %0d, at %0.3f ns (%s)",
               model_pulses - count_before, count, $realtime, what);
    end
  endtask

  // RANDOM NUMBERS
  // A 32-bit xorshift, so the sequences are the same in every simulator.
  int unsigned state = 1;

  function automatic int unsigned draw(int unsigned span);
    state ^= state << 13;
    state ^= state >> 17;
    state ^= state << 5;
    return state % span;
  endfunction

  // STIMULUS
  logic b;
  logic hand_b = 1'b0;            // channel B owns the period, kept by hand beside the model
  int count_before;

  always @(posedge clk or negedge rst_n)
    if (!rst_n) hand_b <= 1'b0;
    else hand_b <= ~hand_b;

  // One ordinary period from its edge: armed at the end of blanking, trip at 40 ns and
  // tdone at 140 ns
  task automatic ordinary_period(string what);
    @(posedge clk);
    #2 b = hand_b;
    expect_word({what, ", charge"}, charge_word(b));
    #6 tdone = 1'b0;
    #32 trip = 1'b1;
    #2 expect_word({what, ", discharge"}, discharge_word(b));
    #18 trip = 1'b0;
    #80 tdone = 1'b1;
    #2 expect_word({what, ", freewheel"}, freewheel_word(b));
  endtask

  task automatic random_run(int unsigned seed, realtime length);
    realtime stop_time;
    int unsigned pick;
    state = seed;
    section = $sformatf("random seed %0d", seed);
    follow_clock = 1'b0;
    stop_time = $realtime + length;

    // Every change falls 50 ps off the 100 ps grid, so none meets a clock edge.
    #(0.05 + 0.1 * draw(10));
    while ($realtime < stop_time) begin
      if (draw(4) == 0) #(0.1 + 0.1 * draw(20));
      else #(0.1 + 0.1 * draw(600));
      pick = draw(1000);
      if (pick < 6) rst_n = 1'b0;
      else if (pick < 12) test = 1'b1;
      else if (pick < 100 && !rst_n) rst_n = 1'b1;
      else if (pick < 200 && test) test = 1'b0;
      else if (pick < 420) armed = ~armed;
      else if (pick < 700) trip = ~trip;
      else tdone = ~tdone;
    end

    #(0.05);
    rst_n = 1'b1;
    test = 1'b0;
    trip = 1'b0;
    armed = 1'b0;
    tdone = 1'b0;
    #1;
  endtask

  initial begin
    // RESET FROM TIME ZERO
    section = "reset from time zero";
    #0.02 expect_word("reset held from time zero", OFF_WORD);
    #5 armed = 1'b1;
    #2 trip = 1'b1;
    #2 tdone = 1'b1;
    #1 expect_word("events during reset", OFF_WORD);
    trip = 1'b0;
    tdone = 1'b0;
    armed = 1'b0;
    #10.05 rst_n = 1'b1;
    #0.02 expect_word("released before the first clock edge", OFF_WORD);
    #5 armed = 1'b1;
    #5 trip = 1'b1;
    #5 trip = 1'b0;
    #5 tdone = 1'b1;
    #5 tdone = 1'b0;
    #1 expect_word("events before the first clock edge", OFF_WORD);

    // ORDINARY PERIODS, THE FIRST ONE CHANNEL B
    section = "ordinary periods";
    follow_clock = 1'b1;
    ordinary_period("first period");
    if (b !== 1'b1) begin
      failures++;
      $display("FAIL bench: the first period after reset is not channel B");
    end
    repeat (3) ordinary_period("ordinary period");

    // TRIP HELD HIGH ACROSS THE EDGE AND THROUGH WHOLE PERIODS
    section = "trip held high";
    @(posedge clk);
    #8 tdone = 1'b0;
    #32 trip = 1'b1;
    #2 expect_word("held trip, first discharge", discharge_word(hand_b));
    repeat (2) begin
      count_before = model_pulses;
      @(posedge clk);
      #0.5 b = hand_b;
      expect_word("held trip, charge at the edge", charge_word(b));
      #(blanking - 1.0) expect_word("held trip, charge to the end of blanking", charge_word(b));
      #1 expect_word("held trip, minimum width", discharge_word(b));
      #230 expect_word("held trip, discharge to the edge", discharge_word(b));
      expect_pulses("held trip, one pulse a period", count_before, 1);
    end
    @(posedge clk);
    #60 trip = 1'b0;
    #40 tdone = 1'b1;
    #2 expect_word("held trip released, freewheel", freewheel_word(hand_b));

    // TDONE FROM 2 NS BEFORE TO 2 NS AFTER THE EDGE
    for (int offset = -2; offset <= 2; offset++) begin
      section = $sformatf("tdone at %0d ns from the edge", offset);
      @(posedge clk);
      #8 b = hand_b;
      tdone = 1'b0;
      #32 trip = 1'b1;
      #2 expect_word({section, ", discharge"}, discharge_word(b));
      #18 trip = 1'b0;
      count_before = model_pulses;
      #(190 + offset) tdone = 1'b1;
      if (offset < 0) begin
        #0.5 expect_word({section, ", freewheel before the edge"}, freewheel_word(b));
        #(2.0 - offset);
      end else begin
        #(2.5 - offset);
      end
      expect_word({section, ", charge after the edge"}, charge_word(~b));
      #6 tdone = 1'b0;
      #32 trip = 1'b1;
      #2 expect_word({section, ", charge ends on trip"}, discharge_word(~b));
      expect_pulses({section, ", one pulse"}, count_before, 1);
      #18 trip = 1'b0;
      #80 tdone = 1'b1;
      #2 expect_word({section, ", freewheel"}, freewheel_word(~b));
    end

    // NO TRIP: CHARGE LASTS TO THE EDGE AND INTO THE NEXT PERIOD
    section = "no trip";
    #50 count_before = model_pulses;
    @(posedge clk);
    #8 b = hand_b;
    tdone = 1'b0;
    #241 expect_word("no trip, charge to the edge", charge_word(b));
    @(posedge clk);
    #1 expect_word("no trip, next charge", charge_word(~b));
    expect_pulses("no trip, hs_on high across the edge", count_before, 1);
    #3 trip = 1'b1;
    #3 trip = 1'b0;
    #2 expect_word("trip before armed ignored", charge_word(~b));
    #20 trip = 1'b1;
    #2 expect_word("charge ends on the first trip after armed", discharge_word(~b));
    #18 trip = 1'b0;

    // NO TDONE: DISCHARGE LASTS TO THE EDGE
    section = "no tdone";
    #199 expect_word("no tdone, discharge to the edge", discharge_word(~b));
    @(posedge clk);
    #1 expect_word("no tdone, next charge", charge_word(b));
    #4 tdone = 1'b1;
    #20 tdone = 1'b0;
    #20 trip = 1'b1;
    #2 expect_word("tdone during charge ignored", discharge_word(b));
    #18 trip = 1'b0;

    // TEST MODE
    section = "test mode";
    #20 test = 1'b1;
    #1 expect_word("test", TEST_WORD);
    #80 tdone = 1'b1;
    repeat (2) begin
      @(posedge clk);
      #1 expect_word("test at the edge", TEST_WORD);
      #7 tdone = 1'b0;
      #32 trip = 1'b1;
      #2 expect_word("test with trip", TEST_WORD);
      #18 trip = 1'b0;
      #80 tdone = 1'b1;
      #2 expect_word("test with tdone", TEST_WORD);
    end
    #50 test = 1'b0;
    #1 expect_word("test released in freewheel", freewheel_word(hand_b));
    ordinary_period("after test");

    // RESET IN THE MIDDLE OF A PERIOD
    section = "reset in a period";
    @(posedge clk);
    #50 rst_n = 1'b0;
    #1 expect_word("reset in discharge", OFF_WORD);
    @(posedge clk);
    #1 expect_word("reset held across an edge", OFF_WORD);
    #20 rst_n = 1'b1;
    tdone = 1'b0;
    #1 expect_word("released in a period", OFF_WORD);
    ordinary_period("first period after reset");
    if (b !== 1'b1) begin
      failures++;
      $display("FAIL bench: the first period after reset is not channel B");
    end
    ordinary_period("second period after reset");

    // RANDOM SEQUENCES
    follow_clock = 1'b0;
    random_run(32'h1a2b_3c4d, 200_000.0);
    random_run(32'h0000_0007, 200_000.0);
    random_run(32'hdead_0001, 200_000.0);

    #20;
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
