// The (7,3) counter's function: Y2 Y1 Y0 = the number of ones on X0..X6, combinational.
// benches/kitmap73.py maps it with Yosys and ABC to the kit's standard cells.
module popcount73 (
    input  X0, X1, X2, X3, X4, X5, X6,
    output Y0, Y1, Y2
);
  assign {Y2, Y1, Y0} = X0 + X1 + X2 + X3 + X4 + X5 + X6;
endmodule
