// Small netlist for the FIFO report test: two inverters, one flip-flop and one TMR flip-flop
module top (a,
    clk,
    y);
 input a;
 input clk;
 output y;

 wire n1;
 wire \q[0] ;
 wire \p[0] ;

 sg13g2_inv_1 _1_ (.A(a),
    .Y(n1));
 livote_dfr_x1 \q[0]$_DFF_PN0_  (.CLK(clk),
    .D(n1),
    .RESET_B(a),
    .Q(\q[0] ));
 livote_tmrdfr_x1 \p[0]$_DFF_PN0_  (.CLK(clk),
    .D(\q[0] ),
    .RESET_B(a),
    .Q(\p[0] ));
 sg13g2_inv_1 _2_ (.A(\p[0] ),
    .Y(y));
endmodule
