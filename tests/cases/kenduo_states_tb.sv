`timescale 1ps / 1fs

module kenduo_states_tb;

  real vdd = 1.8, vss = 0.0, zero = 0.0, if_p, if_n;
  logic test_en = 0, force_en = 0, sign_i = 0, sign_q = 0, strobe = 0;
  logic decision_p, decision_n;
  logic [3:0] register;

  kenduo #(
      .G1(8e-3), .G3(-0.1), .EFFICIENCY(0.8), .LOAD(1000.0), .TEST_OFFSET(0.05), .CM_RATIO(0.6)
  ) dut (
      .VDD(vdd), .VSS(vss), .RF_P(zero), .RF_N(zero), .LO_P(zero), .LO_N(zero),
      .IF_P(if_p), .IF_N(if_n), .TEST_EN(test_en), .FORCE_EN(force_en),
      .SIGN_I(sign_i), .SIGN_Q(sign_q), .STROBE(strobe),
      .DECISION_P(decision_p), .DECISION_N(decision_n)
  );

  initial begin
    #20000;
    $display("idle %.6f %.6f %b %b", if_p - if_n, (if_p + if_n) / 2, decision_p, decision_n);
    test_en = 1;
    force_en = 1;
    for (int state = 0; state < 4; state++) begin
      sign_i = ~state[1];
      sign_q = ~state[0];
      #100000 strobe = 1;
      #10000 strobe = 0;
      register[state] = decision_p;
      $display("state %0d %.6f %.6f %b %b", state, if_p - if_n, (if_p + if_n) / 2, decision_p, decision_n);
    end
    $display("register %b", register);
    $finish;
  end

endmodule
