// mux2_x1: X = S ? A1 : A0. Functional model of ratioweight-cells; specify delays come
// with the typ Liberty.
`timescale 1ns / 1ps
module mux2_x1 (A0, A1, S, X);
  input A0, A1, S;
  output X;
  assign X = S ? A1 : A0;
endmodule
