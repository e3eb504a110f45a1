`timescale 1ps / 1fs

module kenduo #(
    parameter real STEP = 2e-12,
    parameter real PORT_GAIN = 0.916,
    parameter real G1 = 8.35e-3,
    parameter real G3 = -11.6e-3,
    parameter real EFFICIENCY = 0.664,
    parameter real LOAD = 914.0,
    parameter real POLE = 79.6e6,
    parameter real TEST_OFFSET = 0.0486,
    parameter real CM_RATIO = 0.6
) (
    input  real  VDD,
    input  real  VSS,
    input  real  RF_P,
    input  real  RF_N,
    input  real  LO_P,
    input  real  LO_N,
    output real  IF_P,
    output real  IF_N,
    input  logic TEST_EN,
    input  logic FORCE_EN,
    input  logic SIGN_I,
    input  logic SIGN_Q,
    input  logic STROBE,
    output logic DECISION_P,
    output logic DECISION_N
);

  localparam real PI = 3.14159265358979;
  localparam real STEP_PS = STEP * 1e12;

  // discrete-time IF pole, exact for a current held over one step
  localparam real DECAY = $exp(-2.0 * PI * POLE * STEP);

  // the cubic is held at its peak beyond the turning point, so a large input limits
  localparam real GATE_LIMIT = G3 < 0.0 ? $sqrt(G1 / (-3.0 * G3)) : 1e30;

  real lo, lo_last;
  real sign_i, sign_q, switching;
  real gate, limited, rf_current, if_current;
  real if_difference = 0.0;
  real common_mode;

  function automatic real sign(input real x);
    return x > 0.0 ? 1.0 : (x < 0.0 ? -1.0 : 0.0);
  endfunction

  initial begin
    lo_last = 0.0;
    IF_P = 0.0;
    IF_N = 0.0;
  end

  always #(STEP_PS) begin
    // switching function: I from the LO, Q leads I by a quarter period
    lo = LO_P - LO_N;
    if (FORCE_EN === 1'b1) begin
      sign_i = SIGN_I === 1'b1 ? 1.0 : -1.0;
      sign_q = SIGN_Q === 1'b1 ? 1.0 : -1.0;
      switching = sign_i * sign_q;
    end else begin
      sign_i = sign(lo);
      sign_q = sign(lo - lo_last);
      switching = EFFICIENCY * sign_i * sign_q;
    end
    lo_last = lo;

    // rf pairs
    gate = PORT_GAIN * (RF_P - RF_N) + (TEST_EN === 1'b1 ? TEST_OFFSET : 0.0);
    limited = gate > GATE_LIMIT ? GATE_LIMIT : (gate < -GATE_LIMIT ? -GATE_LIMIT : gate);
    rf_current = G1 * limited + G3 * limited * limited * limited;
    if_current = switching * rf_current;

    // load and IF pole
    if_difference = DECAY * if_difference + (1.0 - DECAY) * LOAD * if_current;
    common_mode = VSS + CM_RATIO * (VDD - VSS);
    IF_P = common_mode + 0.5 * if_difference;
    IF_N = common_mode - 0.5 * if_difference;
  end

  // strongarm with its sr latch
  always @(posedge STROBE) begin
    DECISION_P <= IF_P > IF_N;
    DECISION_N <= !(IF_P > IF_N);
  end

endmodule
