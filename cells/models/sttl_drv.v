// sttl_drv: capacitor plate driver of the STTL gate, P = X | R (hand-written model).
`timescale 1ns/1ps
`celldefine
module sttl_drv (X, R, P);
  input X, R;
  output P;
  or (P, X, R);
endmodule
`endcelldefine
