// The module input a is also driven by an ebufn_x2 Z: two drivers, one not three-state.
module colbus (a, b, sel, en, y);
  input a, b, sel, en;
  output y;
  ebufn_x2 a_drv (.A(b), .TE_B(en), .Z(a));
  mux2_x1  a_mux (.A0(a), .A1(b), .S(sel), .X(y));
endmodule
