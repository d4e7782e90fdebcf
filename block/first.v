module first (clk, rst_n, din, dout, hold, low, latched);
  input clk;
  input rst_n;
  input [3:0] din;
  output [3:0] dout;
  output [3:0] hold;
  output low;
  output [3:0] latched;

  wire [3:0] a, a_n, a_buf, a_inv;
  wire [3:0] c_n, c, n, n_inv, n_buf;
  wire [3:0] q, q_n, h_n, h;
  wire [1:0] pair;
  wire low_n, low_inv;
  wire lclk, lnck;
  wire [3:0] l_q;

  // input registers
  sg13g2_dfrbp_1 in_reg_0 (.CLK(clk), .RESET_B(rst_n), .D(din[0]), .Q(a[0]), .Q_N(a_n[0]));
  sg13g2_dfrbp_1 in_reg_1 (.CLK(clk), .RESET_B(rst_n), .D(din[1]), .Q(a[1]), .Q_N(a_n[1]));
  sg13g2_dfrbp_1 in_reg_2 (.CLK(clk), .RESET_B(rst_n), .D(din[2]), .Q(a[2]), .Q_N(a_n[2]));
  sg13g2_dfrbp_1 in_reg_3 (.CLK(clk), .RESET_B(rst_n), .D(din[3]), .Q(a[3]), .Q_N(a_n[3]));

  gentle_buf_2 a_buf_0 (.A(a[0]), .X(a_buf[0]));
  gentle_buf_2 a_buf_1 (.A(a[1]), .X(a_buf[1]));
  gentle_buf_2 a_buf_2 (.A(a[2]), .X(a_buf[2]));
  gentle_buf_2 a_buf_3 (.A(a[3]), .X(a_buf[3]));

  gentle_inv_1 a_inv_0 (.A(a_n[0]), .Y(a_inv[0]));
  gentle_inv_1 a_inv_1 (.A(a_n[1]), .Y(a_inv[1]));
  gentle_inv_1 a_inv_2 (.A(a_n[2]), .Y(a_inv[2]));
  gentle_inv_1 a_inv_3 (.A(a_n[3]), .Y(a_inv[3]));

  // neighbouring bits meet in a c-element, each driving one inverter
  gentle_c2_1 c_0 (.A(a_buf[0]), .B(a_inv[1]), .Y(c_n[0]));
  gentle_c2_1 c_1 (.A(a_buf[1]), .B(a_inv[2]), .Y(c_n[1]));
  gentle_c2_1 c_2 (.A(a_buf[2]), .B(a_inv[3]), .Y(c_n[2]));
  gentle_c2_1 c_3 (.A(a_buf[3]), .B(a_inv[0]), .Y(c_n[3]));

  gentle_inv_1 c_inv_0 (.A(c_n[0]), .Y(c[0]));
  gentle_inv_1 c_inv_1 (.A(c_n[1]), .Y(c[1]));
  gentle_inv_1 c_inv_2 (.A(c_n[2]), .Y(c[2]));
  gentle_inv_1 c_inv_3 (.A(c_n[3]), .Y(c[3]));

  sg13g2_nand2_1 mix_0 (.A(c[0]), .B(a_buf[2]), .Y(n[0]));
  sg13g2_nand2_1 mix_1 (.A(c[1]), .B(a_buf[3]), .Y(n[1]));
  sg13g2_nand2_1 mix_2 (.A(c[2]), .B(a_buf[0]), .Y(n[2]));
  sg13g2_nand2_1 mix_3 (.A(c[3]), .B(a_buf[1]), .Y(n[3]));

  gentle_inv_1 n_inv_0 (.A(n[0]), .Y(n_inv[0]));
  gentle_inv_1 n_inv_1 (.A(n[1]), .Y(n_inv[1]));
  gentle_inv_1 n_inv_2 (.A(n[2]), .Y(n_inv[2]));
  gentle_inv_1 n_inv_3 (.A(n[3]), .Y(n_inv[3]));

  gentle_buf_2 n_buf_0 (.A(n_inv[0]), .X(n_buf[0]));
  gentle_buf_2 n_buf_1 (.A(n_inv[1]), .X(n_buf[1]));
  gentle_buf_2 n_buf_2 (.A(n_inv[2]), .X(n_buf[2]));
  gentle_buf_2 n_buf_3 (.A(n_inv[3]), .X(n_buf[3]));

  // output registers
  sg13g2_dfrbp_1 out_reg_0 (.CLK(clk), .RESET_B(rst_n), .D(n_buf[0]), .Q(q[0]), .Q_N(q_n[0]));
  sg13g2_dfrbp_1 out_reg_1 (.CLK(clk), .RESET_B(rst_n), .D(n_buf[1]), .Q(q[1]), .Q_N(q_n[1]));
  sg13g2_dfrbp_1 out_reg_2 (.CLK(clk), .RESET_B(rst_n), .D(n_buf[2]), .Q(q[2]), .Q_N(q_n[2]));
  sg13g2_dfrbp_1 out_reg_3 (.CLK(clk), .RESET_B(rst_n), .D(n_buf[3]), .Q(q[3]), .Q_N(q_n[3]));

  gentle_buf_2 out_buf_0 (.A(q[0]), .X(dout[0]));
  gentle_buf_2 out_buf_1 (.A(q[1]), .X(dout[1]));
  gentle_buf_2 out_buf_2 (.A(q[2]), .X(dout[2]));
  gentle_buf_2 out_buf_3 (.A(q[3]), .X(dout[3]));

  gentle_c2_1 hold_0 (.A(dout[0]), .B(dout[1]), .Y(h_n[0]));
  gentle_c2_1 hold_1 (.A(dout[1]), .B(dout[2]), .Y(h_n[1]));
  gentle_c2_1 hold_2 (.A(dout[2]), .B(dout[3]), .Y(h_n[2]));
  gentle_c2_1 hold_3 (.A(dout[3]), .B(dout[0]), .Y(h_n[3]));

  gentle_inv_1 hold_inv_0 (.A(h_n[0]), .Y(h[0]));
  gentle_inv_1 hold_inv_1 (.A(h_n[1]), .Y(h[1]));
  gentle_inv_1 hold_inv_2 (.A(h_n[2]), .Y(h[2]));
  gentle_inv_1 hold_inv_3 (.A(h_n[3]), .Y(h[3]));

  gentle_buf_2 hold_buf_0 (.A(h[0]), .X(hold[0]));
  gentle_buf_2 hold_buf_1 (.A(h[1]), .X(hold[1]));
  gentle_buf_2 hold_buf_2 (.A(h[2]), .X(hold[2]));
  gentle_buf_2 hold_buf_3 (.A(h[3]), .X(hold[3]));

  // a pair of output registers both low
  sg13g2_nand2_1 low_0 (.A(q_n[0]), .B(q_n[1]), .Y(pair[0]));
  sg13g2_nand2_1 low_1 (.A(q_n[2]), .B(q_n[3]), .Y(pair[1]));
  sg13g2_nand2_1 low_2 (.A(pair[0]), .B(pair[1]), .Y(low_n));
  gentle_inv_1 low_inv (.A(low_n), .Y(low_inv));
  gentle_inv_1 low_out (.A(low_inv), .Y(low));

  // DICE latches, open while clk is high, on the buffered sums; until the
  // dual-phase clock buffer exists a buffer and an inverter of the library
  // make CLK and NCK, and the gentle_buf_2 outputs drive D as the latch
  // requires (sg13g2_inv_2 or stronger)
  gentle_buf_2 lclk_buf (.A(clk), .X(lclk));
  gentle_inv_1 lclk_inv (.A(lclk), .Y(lnck));
  gentle_dice_1 latch_0 (.D(n_buf[0]), .CLK(lclk), .NCK(lnck), .Q(l_q[0]));
  gentle_dice_1 latch_1 (.D(n_buf[1]), .CLK(lclk), .NCK(lnck), .Q(l_q[1]));
  gentle_dice_1 latch_2 (.D(n_buf[2]), .CLK(lclk), .NCK(lnck), .Q(l_q[2]));
  gentle_dice_1 latch_3 (.D(n_buf[3]), .CLK(lclk), .NCK(lnck), .Q(l_q[3]));

  gentle_buf_2 latched_buf_0 (.A(l_q[0]), .X(latched[0]));
  gentle_buf_2 latched_buf_1 (.A(l_q[1]), .X(latched[1]));
  gentle_buf_2 latched_buf_2 (.A(l_q[2]), .X(latched[2]));
  gentle_buf_2 latched_buf_3 (.A(l_q[3]), .X(latched[3]));
endmodule
