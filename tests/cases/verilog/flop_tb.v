`timescale 1ns / 1ps
module flop_tb;
  reg D, CLK;
  wire Q, Q_N;

  hx_dfxp_1 dut (.D(D), .CLK(CLK), .Q(Q), .Q_N(Q_N));

  task expect_q(input value, input [8*16-1:0] what);
    if (Q !== value || Q_N !== !value)
      $display("FAIL %0s: Q = %b, Q_N = %b, expected Q = %b", what, Q, Q_N, value);
    else
      $display("ok %0s", what);
  endtask

  initial begin
    CLK = 0; D = 1;
    #1 CLK = 1;
    #1 expect_q(1, "captures 1");
    D = 0;
    #1 expect_q(1, "clock high");
    CLK = 0;
    #1 expect_q(1, "clock low");
    CLK = 1;
    #1 expect_q(0, "captures 0");
    D = 1;
    #1 CLK = 0;
    #1 expect_q(0, "falling edge");
    $display("done");
    $finish;
  end
endmodule
