// sttl_en1: completion detector of one STTL gate (hand-written model). ENB = !(Q0 & QB0) is
// low in precharge (Q0 = QB0 = 1) and high once the gate is done; EN = !ENB.
`timescale 1ns/1ps
`celldefine
module sttl_en1 (Q0, QB0, EN, ENB);
  input Q0, QB0;
  output EN, ENB;
  nand (ENB, Q0, QB0);
  not (EN, ENB);
endmodule
`endcelldefine
