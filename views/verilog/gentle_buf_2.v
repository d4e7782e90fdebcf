`timescale 1ns/1ps
// gentle_buf_2, written by views/verilog/from_liberty.py from views/lib/gentle_tt.lib; do not edit
module gentle_buf_2 (X, A);
  output X;
  input A;
  assign X = A;
  specify
    (A => X) = (0.1159, 0.1182);
  endspecify
endmodule
