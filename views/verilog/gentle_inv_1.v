`timescale 1ns/1ps
// gentle_inv_1, written by views/verilog/from_liberty.py from views/lib/gentle_tt.lib; do not edit
module gentle_inv_1 (Y, A);
  output Y;
  input A;
  assign Y = ~A;
  specify
    (A => Y) = (0.0975, 0.0919);
  endspecify
endmodule
