// Flip-flop models under reset from time zero
`timescale 1ns/1ps
module verilog_reset;
  // Start in reset with the clock stopped, so that RESET_B makes no edge
  reg CLK = 1'b0, D = 1'b1, RESET_B = 1'b0;
  wire dfr_q, tmrdfr_q;

  livote_dfr_x1 dfr (.Q(dfr_q), .CLK(CLK), .D(D), .RESET_B(RESET_B));
  livote_tmrdfr_x1 tmrdfr (.Q(tmrdfr_q), .CLK(CLK), .D(D), .RESET_B(RESET_B));

  task show(input [8*8:1] step);
    begin
      $display("%0s %0d ns livote_dfr_x1 Q=%b", step, $time, dfr_q);
      $display("%0s %0d ns livote_tmrdfr_x1 Q=%b", step, $time, tmrdfr_q);
    end
  endtask

  initial begin
    // Read Q in reset, before any clock edge
    #5 show("held");

    // Release, then capture D=1
    RESET_B = 1'b1;
    #5 CLK = 1'b1;
    #5 show("captured");

    // Clear mid-run with the clock low; 1 ns is longer than either clear path delay
    CLK = 1'b0;
    #5 RESET_B = 1'b0;
    #1 show("cleared");

    // Clock in reset
    CLK = 1'b1;
    #5 show("clocked");
    $finish;
  end
endmodule
