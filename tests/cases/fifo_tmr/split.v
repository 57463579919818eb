// Case of the replica check, written by make_cases.py: six flip-flops, but rc2 takes the input beside the first stage, in groups of four and two
module chain (clk, rst_n, d, q);
  input clk;
  input rst_n;
  input d;
  output q;
  wire a1, b1, c1, a2, b2, c2, ab, y_n, d_b, rst_b;
  sg13g2_buf_1 buf_d (.A(d), .X(d_b));
  sg13g2_buf_1 buf_r (.A(rst_n), .X(rst_b));
  sg13g2_dfrbp_1 ra1 (.CLK(clk), .D(d), .Q(a1), .RESET_B(rst_n));
  sg13g2_dfrbp_1 rb1 (.CLK(clk), .D(d_b), .Q(b1), .RESET_B(rst_b));
  sg13g2_dfrbp_1 rc1 (.CLK(clk), .D(d), .Q(c1), .RESET_B(rst_n));
  sg13g2_dfrbp_1 ra2 (.CLK(clk), .D(a1), .Q(a2), .RESET_B(rst_n));
  sg13g2_dfrbp_1 rb2 (.CLK(clk), .D(b1), .Q(b2), .RESET_B(rst_n));
  sg13g2_dfrbp_1 rc2 (.CLK(clk), .D(d), .Q(c2), .RESET_B(rst_n));
  sg13g2_and2_1 and_ab (.A(a2), .B(b2), .X(ab));
  sg13g2_a221oi_1 aoi (.A1(b2), .A2(c2), .B1(a2), .B2(c2), .C1(ab), .Y(y_n));
  sg13g2_inv_1 out (.A(y_n), .Y(q));
endmodule
