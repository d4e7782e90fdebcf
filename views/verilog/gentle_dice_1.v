`timescale 1ns/1ps
// gentle_dice_1, written by views/verilog/from_liberty.py from views/lib/gentle_tt.lib; do not edit
module gentle_dice_1 (Q, D, CLK, NCK);
  output Q;
  input D, CLK, NCK;
  reg IQ;
  always @(*)
    if (CLK) IQ = D;
  assign Q = IQ;
  specify
    (D => Q) = (0.5327, 0.4628);
    (posedge CLK => (Q +: D)) = (0.5627, 0.4732);
    $setuphold(negedge CLK, D, 1.6100, -0.0760);
  endspecify
endmodule
