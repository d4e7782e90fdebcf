`timescale 1ns/1ps
// gentle_c2_1, written by views/verilog/from_liberty.py from views/lib/gentle_tt.lib; do not edit
module gentle_c2_1 (Y, A, B);
  output Y;
  input A, B;
  assign Y = (A ^ B) ? 1'bz : (~A);
  specify
    (A => Y) = (0.1272, 0.1120, 0.1558, 0.1272, 0.1714, 0.1120);
    (B => Y) = (0.1365, 0.1180, 0.1379, 0.1365, 0.1568, 0.1180);
  endspecify
endmodule
