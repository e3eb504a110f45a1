`timescale 1ns / 1ps

module reset_tb;

  localparam real PERIOD = 20.0;
  localparam int RESET_CLOCKS = 3;
  localparam int RUN_CLOCKS = 30;

  logic clk, rst_n, test_en, decision;
  logic force_en, offset_en, sign_i, sign_q, strobe, test_done;
  logic [3:0] test_sign;
  logic [9:0] unknown;
  int samples;

  test_ctrl dut (
      .clk(clk),
      .rst_n(rst_n),
      .test_en(test_en),
      .decision(decision),
      .force_en(force_en),
      .offset_en(offset_en),
      .sign_i(sign_i),
      .sign_q(sign_q),
      .strobe(strobe),
      .test_sign(test_sign),
      .test_done(test_done)
  );

  // output bits, lsb first
  function automatic string output_name(int bit_index);
    case (bit_index)
      0: return "test_done";
      1, 2, 3, 4: return $sformatf("test_sign[%0d]", bit_index - 1);
      5: return "strobe";
      6: return "sign_q";
      7: return "sign_i";
      8: return "offset_en";
      default: return "force_en";
    endcase
  endfunction

  // every output bit that is ever unknown once reset is asserted
  task automatic sample();
    logic [9:0] outputs;
    outputs = {force_en, offset_en, sign_i, sign_q, strobe, test_sign, test_done};
    for (int bit_index = 0; bit_index < 10; bit_index++)
      if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) begin
        if (!unknown[bit_index]) $display("unknown: %s at %0t ps", output_name(bit_index), $time);
        unknown[bit_index] = 1'b1;
      end
    samples++;
  endtask

  task automatic clock();
    #(PERIOD / 2) clk = 1'b1;
    #(PERIOD / 2) clk = 1'b0;
    sample();
  endtask

  initial begin
    unknown = '0;
    samples = 0;

    // every input unknown, the clock too
    clk = 1'bx;
    rst_n = 1'bx;
    test_en = 1'bx;
    decision = 1'bx;
    #(PERIOD);

    // reset asserted with no clock, then clocked with the other inputs still unknown
    rst_n = 1'b0;
    #(PERIOD / 4);
    sample();
    clk = 1'b0;
    repeat (RESET_CLOCKS) clock();

    // released between edges with the test mode off; the strongarm has not been strobed,
    // so the decision stays unknown
    test_en = 1'b0;
    #(PERIOD / 4) rst_n = 1'b1;
    repeat (RUN_CLOCKS) clock();

    $display("samples = %0d", samples);
    $display("reset_unknowns = %0d", $countones(unknown));
    $finish;
  end

endmodule
