// colbus without mux2_x1: two ebufn_x2 share the output, enabled by src and its inverse.
module colbus (a, b, src, y);
  input a, b, src;
  output y;
  wire src_n;
  sg13g2_inv_1 src_inv (.A(src), .Y(src_n));
  ebufn_x2 a_drv (.A(a), .TE_B(src),   .Z(y));
  ebufn_x2 b_drv (.A(b), .TE_B(src_n), .Z(y));
endmodule
