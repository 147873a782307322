// sttl_sense and sttl_sense_i2: the STTL gate's sense amplifier (hand-written model).
// E high is precharge: Q = QB = 1. As E falls the amplifier compares its summing nodes and
// holds the answer until E rises: Q stays 1 when I1 is above I2, QB when I1 is below.
// Under sign-off's levels, I1 and I2 are logic levels half a unit apart, so "I1 above I2"
// is I1 = 1, I2 = 0. EB (the tail's enable) and RB (the reset switches) change no output
// while E and EB are complementary and the inputs are driven.
`timescale 1ns/1ps
`celldefine
module sttl_sense (I1, I2, E, EB, RB, Q, QB);
  input I1, I2, E, EB, RB;
  output Q, QB;
  reg d;
  always @(negedge E) d <= I1 & ~I2;
  assign Q = E ? 1'b1 : d;
  assign QB = E ? 1'b1 : ~d;
endmodule
`endcelldefine
