// A block whose only module is other_top: a netlist without module colbus.
module other_top (a0, a1, sel, en, y);
  input a0, a1, sel, en;
  output y;
  wire x;
  mux2_x1  a_mux (.A0(a0), .A1(a1), .S(sel), .X(x));
  ebufn_x2 a_drv (.A(x), .TE_B(en), .Z(y));
endmodule
