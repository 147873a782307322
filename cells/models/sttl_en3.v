// sttl_en3: completion detector of three STTL gates (hand-written model). d_k = !(Qk & QBk)
// is high once gate k is done; EN = !(d0 & d1 & d2) falls once all three are done; ENB = !EN.
`timescale 1ns/1ps
`celldefine
module sttl_en3 (Q0, QB0, Q1, QB1, Q2, QB2, EN, ENB);
  input Q0, QB0, Q1, QB1, Q2, QB2;
  output EN, ENB;
  wire d0, d1, d2;
  nand (d0, Q0, QB0);
  nand (d1, Q1, QB1);
  nand (d2, Q2, QB2);
  nand (EN, d0, d1, d2);
  not (ENB, EN);
endmodule
`endcelldefine
