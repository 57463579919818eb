// Case of the replica check: a two-stage chain of plain flip-flops
module chain (clk, rst_n, d, q);
  input clk;
  input rst_n;
  input d;
  output q;
  wire q1;
  sg13g2_dfrbp_1 s1 (.CLK(clk), .D(d), .Q(q1), .RESET_B(rst_n));
  sg13g2_dfrbp_1 s2 (.CLK(clk), .D(q1), .Q(q), .RESET_B(rst_n));
endmodule
