// Case of the replica check: a plain netlist with no flip-flop
module chain (d, q);
  input d;
  output q;
  sg13g2_inv_1 out (.A(d), .Y(q));
endmodule
