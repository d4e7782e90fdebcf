`timescale 1ns/1ps
// gentle_c2_1, written by views/verilog/from_liberty.py from views/lib/gentle_tt.lib; do not edit
module gentle_c2_1 (Y, A, B);
  output Y;
  input A, B;
  assign Y = (A ^ B) ? 1'bz : (~A);
  specify
    (A => Y) = (0.1259, 0.1108, 0.1533, 0.1259, 0.1677, 0.1108);
    (B => Y) = (0.1385, 0.1194, 0.1641, 0.1385, 0.1809, 0.1194);
  endspecify
endmodule
