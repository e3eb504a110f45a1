`timescale 1ns / 1ps

module logic_tb;

  localparam real PERIOD = 20.0;
  localparam int HOLD_CLOCKS = 8;
  localparam int STATE_CLOCKS = HOLD_CLOCKS + 2;
  localparam int STATES = 4;
  localparam int SEQUENCE_CLOCKS = STATES * STATE_CLOCKS;
  localparam int START_CLOCKS = 2;
  localparam int AFTER_CLOCKS = 20;
  localparam int CLOCK_LIMIT = 100;
  localparam logic [3:0] EXPECTED = 4'b1001;

  // the if difference one clock ahead of each strobe must agree within this
  localparam real SETTLED_V = 1e-3;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic test_en = 1'b0;
  logic force_en, offset_en, sign_i, sign_q, strobe, test_done;
  logic [3:0] test_sign;
  logic decision_p, decision_n;
  real vdd = 1.8;
  real vss = 0.0;
  real quiet = 0.0;
  real if_p, if_n;

  int failures = 0;
  int clocks = 0;
  int sequence_clock = -1;
  int strobes = 0;
  real if_ahead;

  test_ctrl control (
      .clk(clk),
      .rst_n(rst_n),
      .test_en(test_en),
      .decision(decision_p),
      .force_en(force_en),
      .offset_en(offset_en),
      .sign_i(sign_i),
      .sign_q(sign_q),
      .strobe(strobe),
      .test_sign(test_sign),
      .test_done(test_done)
  );

  // no lo and no rf on the tester
  kenduo analog (
      .VDD(vdd),
      .VSS(vss),
      .RF_P(quiet),
      .RF_N(quiet),
      .LO_P(quiet),
      .LO_N(quiet),
      .IF_P(if_p),
      .IF_N(if_n),
      .TEST_EN(offset_en),
      .FORCE_EN(force_en),
      .SIGN_I(sign_i),
      .SIGN_Q(sign_q),
      .STROBE(strobe),
      .DECISION_P(decision_p),
      .DECISION_N(decision_n)
  );

  // (I, Q) forced in each state, true for +
  function automatic logic [1:0] state_signs(int state);
    case (state)
      0: return 2'b11;
      1: return 2'b10;
      2: return 2'b01;
      default: return 2'b00;
    endcase
  endfunction

  // register after the first `stored` states, the rest still at reset
  function automatic logic [3:0] register_after(int stored);
    logic [3:0] register;
    register = '0;
    for (int state = 0; state < stored; state++) register[state] = EXPECTED[state];
    return register;
  endfunction

  task automatic check(input string what, input logic seen, input logic expected);
    if (seen !== expected) begin
      failures++;
      $display("fail: %s is %b, expected %b (clock %0d, sequence clock %0d)", what, seen, expected,
               clocks, sequence_clock);
    end
  endtask

  task automatic check_register(input string what, input logic [3:0] seen, input logic [3:0] expected);
    if (seen !== expected) begin
      failures++;
      $display("fail: %s is %b, expected %b (clock %0d, sequence clock %0d)", what, seen, expected,
               clocks, sequence_clock);
    end
  endtask

  always #(PERIOD / 2) clk = ~clk;

  // bound by clocks, so a sequence that never ends still stops
  always @(posedge clk) begin
    clocks++;
    if (clocks > CLOCK_LIMIT) begin
      $display("error: the bench did not end within %0d clocks", CLOCK_LIMIT);
      $fatal(1);
    end
  end

  // outputs once each clock, half a period after the edge
  always @(negedge clk) begin
    if (sequence_clock < 0 && force_en === 1'b1) sequence_clock = 0;
    if (sequence_clock >= 0 && sequence_clock < SEQUENCE_CLOCKS) begin
      int state;
      int place;
      logic [1:0] signs;
      state = sequence_clock / STATE_CLOCKS;
      place = sequence_clock % STATE_CLOCKS;
      signs = state_signs(state);
      check("force_en", force_en, 1'b1);
      check("offset_en", offset_en, 1'b1);
      check($sformatf("sign_i in state %0d", state), sign_i, signs[1]);
      check($sformatf("sign_q in state %0d", state), sign_q, signs[0]);
      check($sformatf("strobe at clock %0d of state %0d", place, state), strobe, place == HOLD_CLOCKS);
      check("test_done", test_done, 1'b0);
      check_register("test_sign", test_sign, register_after(state));
      if (place == HOLD_CLOCKS - 1) if_ahead = if_p - if_n;
      sequence_clock++;
    end else if (sequence_clock >= SEQUENCE_CLOCKS) begin
      check("force_en after the sequence", force_en, 1'b0);
      check("offset_en after the sequence", offset_en, 1'b0);
      check("strobe after the sequence", strobe, 1'b0);
      check("test_done after the sequence", test_done, 1'b1);
      check_register("test_sign after the sequence", test_sign, EXPECTED);
      sequence_clock++;
    end else begin
      check("strobe before the sequence", strobe, 1'b0);
      check("test_done before the sequence", test_done, 1'b0);
    end
  end

  // the latch decides on each strobe, after the if has settled
  always @(posedge strobe) begin
    int state;
    real difference;
    state = sequence_clock >= 0 ? (sequence_clock - 1) / STATE_CLOCKS : -1;
    difference = if_p - if_n;
    strobes++;
    $display("strobe %0d: state %0d, if difference %.1f mV", strobes, state, difference * 1e3);
    if (state < 0 || state >= STATES) begin
      failures++;
      $display("fail: strobe outside the sequence");
    end else begin
      if (difference - if_ahead > SETTLED_V || if_ahead - difference > SETTLED_V) begin
        failures++;
        $display("fail: if difference moved from %.1f to %.1f mV over the clock before the strobe",
                 if_ahead * 1e3, difference * 1e3);
      end
      #(PERIOD / 4);
      check($sformatf("decision_p in state %0d", state), decision_p, EXPECTED[state]);
      check($sformatf("decision_n in state %0d", state), decision_n, !EXPECTED[state]);
    end
  end

  initial begin
    #(PERIOD * 1.3) rst_n = 1'b1;
    #(PERIOD * 2) test_en = 1'b1;
    repeat (START_CLOCKS) @(negedge clk);
    if (sequence_clock < 0) begin
      failures++;
      $display("fail: force_en not asserted within %0d clocks of test_en", START_CLOCKS);
    end
    wait (sequence_clock == SEQUENCE_CLOCKS + AFTER_CLOCKS);
    if (strobes != STATES) begin
      failures++;
      $display("fail: %0d strobes, expected %0d", strobes, STATES);
    end

    // leaving test mode releases the force and offset and keeps the register
    test_en = 1'b0;
    repeat (2) @(negedge clk);
    check("force_en after test_en falls", force_en, 1'b0);
    check("offset_en after test_en falls", offset_en, 1'b0);
    check_register("test_sign after test_en falls", test_sign, EXPECTED);
    check("test_done after test_en falls", test_done, 1'b1);

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
