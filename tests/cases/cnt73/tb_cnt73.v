// Test bench of the hand-written model cells/models/cnt73.v: all 128 vectors, each sampled as E
// falls with the inputs inverted after the edge; prints bad=N (outputs not 111 in the precharge
// or not the count after the edge).
`timescale 1ns/1ps
module tb;
  reg [6:0] x; reg e; wire y0, y1, y2; integer k, bad;
  cnt73 dut(x[0], x[1], x[2], x[3], x[4], x[5], x[6], e, y0, y1, y2);
  initial begin
    bad = 0; e = 1; x = 0;
    for (k = 0; k < 128; k = k + 1) begin
      e = 1; x = k; #5;
      if ({y2, y1, y0} !== 3'b111) bad = bad + 1;
      e = 0; #1; x = ~k; #4;
      if ({y2, y1, y0} !== $countones(k[6:0])) bad = bad + 1;
    end
    $display("bad=%0d", bad); $finish;
  end
endmodule
