// All 128 input vectors on a mapped popcount73, each output word compared with the count of
// ones that this bench makes itself (a loop over the bits, not the mapped module's sum).
// Prints "popcount73_tb checked N" and "popcount73_tb wrong N"; an X or Z output is wrong.
`timescale 1ns/10ps
module popcount73_tb;
  reg [6:0] x;
  wire y0, y1, y2;
  integer v, k, ones, checked, wrong;

  popcount73 dut (.X0(x[0]), .X1(x[1]), .X2(x[2]), .X3(x[3]), .X4(x[4]), .X5(x[5]),
                  .X6(x[6]), .Y0(y0), .Y1(y1), .Y2(y2));

  initial begin
    checked = 0;
    wrong = 0;
    for (v = 0; v < 128; v = v + 1) begin
      x = v;
      #10;
      ones = 0;
      for (k = 0; k < 7; k = k + 1)
        ones = ones + x[k];
      checked = checked + 1;
      if ({y2, y1, y0} !== ones[2:0]) begin
        wrong = wrong + 1;
        $display("popcount73_tb mismatch X6..X0=%b Y2Y1Y0=%b%b%b ones=%0d", x, y2, y1, y0, ones);
      end
    end
    $display("popcount73_tb checked %0d", checked);
    $display("popcount73_tb wrong %0d", wrong);
    $finish;
  end
endmodule
