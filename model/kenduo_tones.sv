`timescale 1ps / 1fs

module kenduo_tones #(
    parameter real STEP = 2e-12,
    parameter real PORT_GAIN = 0.916,
    parameter real G1 = 8.35e-3,
    parameter real G3 = -11.6e-3,
    parameter real EFFICIENCY = 0.664,
    parameter real LOAD = 914.0,
    parameter real POLE = 79.6e6,
    parameter real TEST_OFFSET = 0.0486,
    parameter real CM_RATIO = 0.6,
    parameter real SUPPLY = 1.8,
    parameter real LO_FREQUENCY = 1.2e9,
    parameter real LO_AMPLITUDE = 0.1,
    parameter real FREQUENCY_1 = 2.42e9,
    parameter real AMPLITUDE_1 = 0.01,
    parameter real FREQUENCY_2 = 2.421e9,
    parameter real AMPLITUDE_2 = 0.0,
    parameter real TONE_START = 100e-9,
    parameter real WRITE_START = 0.0,
    parameter real STOP = 350e-9,
    parameter integer WRITE_EVERY = 2
);

  localparam real PI = 3.14159265358979;

  real vdd, vss, rf_p, rf_n, lo_p, lo_n, if_p, if_n;
  real now, tone, port;
  logic decision_p, decision_n;
  integer file, count;
  string name;

  kenduo #(
      .STEP(STEP),
      .PORT_GAIN(PORT_GAIN),
      .G1(G1),
      .G3(G3),
      .EFFICIENCY(EFFICIENCY),
      .LOAD(LOAD),
      .POLE(POLE),
      .TEST_OFFSET(TEST_OFFSET),
      .CM_RATIO(CM_RATIO)
  ) dut (
      .VDD(vdd),
      .VSS(vss),
      .RF_P(rf_p),
      .RF_N(rf_n),
      .LO_P(lo_p),
      .LO_N(lo_n),
      .IF_P(if_p),
      .IF_N(if_n),
      .TEST_EN(1'b0),
      .FORCE_EN(1'b0),
      .SIGN_I(1'b0),
      .SIGN_Q(1'b0),
      .STROBE(1'b0),
      .DECISION_P(decision_p),
      .DECISION_N(decision_n)
  );

  initial begin
    if (!$value$plusargs("out=%s", name)) begin
      $display("error: no output file given (+out=NAME)");
      $finish;
    end
    file = $fopen(name, "w");
    if (file == 0) begin
      $display("error: cannot open %s", name);
      $finish;
    end
    vdd = SUPPLY;
    vss = 0.0;
    count = 0;

    // sources change half a step away from the model's own updates
    #(0.5 * STEP * 1e12);
    forever begin
      now = $realtime * 1e-12;
      lo_p = 0.5 * LO_AMPLITUDE * $sin(2.0 * PI * LO_FREQUENCY * now);
      lo_n = -lo_p;
      port = 0.0;
      if (now >= TONE_START) begin
        tone = now - TONE_START;
        port = AMPLITUDE_1 * $sin(2.0 * PI * FREQUENCY_1 * tone)
             + AMPLITUDE_2 * $sin(2.0 * PI * FREQUENCY_2 * tone);
      end
      rf_p = 0.5 * port;
      rf_n = -0.5 * port;

      if (now >= WRITE_START && count % WRITE_EVERY == 0)
        $fwrite(file, "%.12e %.12e %.12e\n", now, if_p - if_n, port);
      count = count + 1;

      if (now >= STOP) begin
        $fclose(file);
        $finish;
      end
      #(STEP * 1e12);
    end
  end

endmodule
