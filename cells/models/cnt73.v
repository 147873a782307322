// cnt73: the shared-capacitor (7,3) counter of self-timed threshold gates (hand-written model).
// E high is precharge: Y0 = Y1 = Y2 = 1. As E falls the counter samples X0..X6 and, once it
// has decided, Y2 Y1 Y0 give the number of ones among them (binary, Y2 the MSB), held until E
// rises. An input that moves during the evaluation does not reach the outputs here; in the
// circuit it must stay still from setup before E falls to hold after it.
`timescale 1ns/1ps
`celldefine
module cnt73 (X0, X1, X2, X3, X4, X5, X6, E, Y0, Y1, Y2);
  input X0, X1, X2, X3, X4, X5, X6, E;
  output Y0, Y1, Y2;
  reg [2:0] count;
  always @(negedge E) count <= X0 + X1 + X2 + X3 + X4 + X5 + X6;
  assign Y0 = E ? 1'b1 : count[0];
  assign Y1 = E ? 1'b1 : count[1];
  assign Y2 = E ? 1'b1 : count[2];
endmodule
`endcelldefine
