// colbus: a column-bus slice of the ratioweight-cells row cells, in structural Verilog.
// Kit flip-flops hold two operand pairs a0/a1 and b0/b1 of three bits; mux2_x1 picks one
// operand of each pair by the registered select; ebufn_x2 puts source a (src = 0) or
// source b (src = 1) on the three-bit column bus; kit flip-flops capture the bus into q.
// The two sources' enables are one flip-flop's Q and Q_N, so one is enabled at a time.
// Every row cell of the catalogue (python3 -m ratioweight.catalogue --row) is used here;
// tests/test_block.py fails when one is not.
module colbus (clk, rst_n, a0, a1, b0, b1, sel, src, q);
  input clk, rst_n;
  input [2:0] a0, a1, b0, b1;
  input sel, src;
  output [2:0] q;

  wire [2:0] qa0, qa1, qb0, qb1;  // operand bits held
  wire [2:0] xa, xb;              // the selected operand of each source
  wire [2:0] bus;                 // the column bus, driven by one source at a time
  wire sel_q, src_q, src_qn;

  // Control: the operand select and the bus source.
  sg13g2_dfrbpq_1 sel_reg (.CLK(clk), .RESET_B(rst_n), .D(sel), .Q(sel_q));
  sg13g2_dfrbp_1  src_reg (.CLK(clk), .RESET_B(rst_n), .D(src), .Q(src_q), .Q_N(src_qn));

  // Bit 0
  sg13g2_dfrbpq_1 a0_reg0 (.CLK(clk), .RESET_B(rst_n), .D(a0[0]), .Q(qa0[0]));
  sg13g2_dfrbpq_1 a1_reg0 (.CLK(clk), .RESET_B(rst_n), .D(a1[0]), .Q(qa1[0]));
  sg13g2_dfrbpq_1 b0_reg0 (.CLK(clk), .RESET_B(rst_n), .D(b0[0]), .Q(qb0[0]));
  sg13g2_dfrbpq_1 b1_reg0 (.CLK(clk), .RESET_B(rst_n), .D(b1[0]), .Q(qb1[0]));
  mux2_x1  a_mux0 (.A0(qa0[0]), .A1(qa1[0]), .S(sel_q), .X(xa[0]));
  mux2_x1  b_mux0 (.A0(qb0[0]), .A1(qb1[0]), .S(sel_q), .X(xb[0]));
  ebufn_x2 a_drv0 (.A(xa[0]), .TE_B(src_q),  .Z(bus[0]));
  ebufn_x2 b_drv0 (.A(xb[0]), .TE_B(src_qn), .Z(bus[0]));
  sg13g2_dfrbpq_1 q_reg0 (.CLK(clk), .RESET_B(rst_n), .D(bus[0]), .Q(q[0]));

  // Bit 1
  sg13g2_dfrbpq_1 a0_reg1 (.CLK(clk), .RESET_B(rst_n), .D(a0[1]), .Q(qa0[1]));
  sg13g2_dfrbpq_1 a1_reg1 (.CLK(clk), .RESET_B(rst_n), .D(a1[1]), .Q(qa1[1]));
  sg13g2_dfrbpq_1 b0_reg1 (.CLK(clk), .RESET_B(rst_n), .D(b0[1]), .Q(qb0[1]));
  sg13g2_dfrbpq_1 b1_reg1 (.CLK(clk), .RESET_B(rst_n), .D(b1[1]), .Q(qb1[1]));
  mux2_x1  a_mux1 (.A0(qa0[1]), .A1(qa1[1]), .S(sel_q), .X(xa[1]));
  mux2_x1  b_mux1 (.A0(qb0[1]), .A1(qb1[1]), .S(sel_q), .X(xb[1]));
  ebufn_x2 a_drv1 (.A(xa[1]), .TE_B(src_q),  .Z(bus[1]));
  ebufn_x2 b_drv1 (.A(xb[1]), .TE_B(src_qn), .Z(bus[1]));
  sg13g2_dfrbpq_1 q_reg1 (.CLK(clk), .RESET_B(rst_n), .D(bus[1]), .Q(q[1]));

  // Bit 2
  sg13g2_dfrbpq_1 a0_reg2 (.CLK(clk), .RESET_B(rst_n), .D(a0[2]), .Q(qa0[2]));
  sg13g2_dfrbpq_1 a1_reg2 (.CLK(clk), .RESET_B(rst_n), .D(a1[2]), .Q(qa1[2]));
  sg13g2_dfrbpq_1 b0_reg2 (.CLK(clk), .RESET_B(rst_n), .D(b0[2]), .Q(qb0[2]));
  sg13g2_dfrbpq_1 b1_reg2 (.CLK(clk), .RESET_B(rst_n), .D(b1[2]), .Q(qb1[2]));
  mux2_x1  a_mux2 (.A0(qa0[2]), .A1(qa1[2]), .S(sel_q), .X(xa[2]));
  mux2_x1  b_mux2 (.A0(qb0[2]), .A1(qb1[2]), .S(sel_q), .X(xb[2]));
  ebufn_x2 a_drv2 (.A(xa[2]), .TE_B(src_q),  .Z(bus[2]));
  ebufn_x2 b_drv2 (.A(xb[2]), .TE_B(src_qn), .Z(bus[2]));
  sg13g2_dfrbpq_1 q_reg2 (.CLK(clk), .RESET_B(rst_n), .D(bus[2]), .Q(q[2]));
endmodule
