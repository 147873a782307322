// ebufn_x2: Z = A while TE_B = 0, high impedance while TE_B = 1. Functional model of
// ratioweight-cells; specify delays come with the typ Liberty.
`timescale 1ns / 1ps
module ebufn_x2 (A, TE_B, Z);
  input A, TE_B;
  output Z;
  bufif0 (Z, A, TE_B);
endmodule
