// mux2_x1 input A1 reads the net floating, which nothing drives.
module colbus (a, sel, en, y);
  input a, sel, en;
  output y;
  wire floating, x;
  mux2_x1  a_mux (.A0(a), .A1(floating), .S(sel), .X(x));
  ebufn_x2 a_drv (.A(x), .TE_B(en), .Z(y));
endmodule
