// hx_dlxp_1: persistcells hardened latch, transparent while GATE = 1.
// Function only: the specify block, with delays, setup and hold read from the Liberty
// files, comes with the characteriser (plan step 2). Supplies are implicit, as in the kit's models.
`timescale 1ns / 1ps
`celldefine
module hx_dlxp_1 (D, GATE, Q, Q_N);
  input D;
  input GATE;
  output Q;
  output Q_N;
  reg q;

  always @(D or GATE)
    if (GATE) q = D;

  assign Q = q;
  assign Q_N = ~q;
endmodule
`endcelldefine
