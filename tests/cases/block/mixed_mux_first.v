// y is driven by a mux2_x1 X and an ebufn_x2 Z; the mux2_x1 comes first in the source
// and in name order.
module colbus (a0, a1, b, sel, en, y);
  input a0, a1, b, sel, en;
  output y;
  mux2_x1  a_mux (.A0(a0), .A1(a1), .S(sel), .X(y));
  ebufn_x2 z_drv (.A(b), .TE_B(en), .Z(y));
endmodule
