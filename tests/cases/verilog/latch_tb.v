`timescale 1ns / 1ps
module latch_tb;
  reg D, GATE;
  wire Q, Q_N;

  hx_dlxp_1 dut (.D(D), .GATE(GATE), .Q(Q), .Q_N(Q_N));

  task expect_q(input value, input [8*16-1:0] what);
    if (Q !== value || Q_N !== !value)
      $display("FAIL %0s: Q = %b, Q_N = %b, expected Q = %b", what, Q, Q_N, value);
    else
      $display("ok %0s", what);
  endtask

  initial begin
    GATE = 1; D = 0;
    #1 expect_q(0, "transparent 0");
    D = 1;
    #1 expect_q(1, "transparent 1");
    GATE = 0;
    #1 D = 0;
    #1 expect_q(1, "holding 1");
    D = 1;
    #1 D = 0;
    #1 expect_q(1, "still holding 1");
    GATE = 1;
    #1 expect_q(0, "open again");
    GATE = 0;
    #1 D = 1;
    #1 expect_q(0, "holding 0");
    $display("done");
    $finish;
  end
endmodule
