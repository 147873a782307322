// y is driven by an ebufn_x2 Z and a mux2_x1 X; the ebufn_x2 comes first in the source
// and in name order.
module colbus (a0, a1, b, sel, en, y);
  input a0, a1, b, sel, en;
  output y;
  ebufn_x2 a_drv (.A(b), .TE_B(en), .Z(y));
  mux2_x1  z_mux (.A0(a0), .A1(a1), .S(sel), .X(y));
endmodule
