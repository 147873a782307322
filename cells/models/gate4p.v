// gate4p: a self-timed threshold gate of seven unit inputs, threshold 4 (hand-written model).
// E high is precharge: Q = QB = EN = 1. As E falls the gate decides popcount(X) >= 4:
// Q holds that decision and QB its complement until E rises; EN = Q & QB (completion, as
// sttl_en1 makes it) falls once one of them has fallen and rises with E.
`timescale 1ns/1ps
`celldefine
module gate4p (X0, X1, X2, X3, X4, X5, X6, E, Q, QB, EN);
  input X0, X1, X2, X3, X4, X5, X6, E;
  output Q, QB, EN;
  reg d;
  always @(negedge E) d <= (X0 + X1 + X2 + X3 + X4 + X5 + X6) >= 4;
  assign Q = E ? 1'b1 : d;
  assign QB = E ? 1'b1 : ~d;
  assign EN = Q & QB;
endmodule
`endcelldefine
