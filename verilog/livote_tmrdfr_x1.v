// livote_tmrdfr_x1 functional model, written by livote 0.1.0
// Path delays and timing checks come from the typical Liberty.
`timescale 1ns/1ps
`celldefine
module livote_tmrdfr_x1 (Q, CLK, D, RESET_B);
  output Q;
  input CLK, D, RESET_B;

  reg IQ;

  always @(posedge CLK or negedge RESET_B)
    if (!RESET_B) IQ <= 1'b0;
    else IQ <= D;

  // Clear at time zero too, because a reset held from the start makes no edge
  initial if (!RESET_B) IQ = 1'b0;

  assign Q = IQ;

  // Delays (rise, fall) in ns at index_1[3], index_2[3] of cell_rise and cell_fall (0.3294 ns input transition, 0.0648 pF load)
  // Checks in ns at index_1[1], index_2[1] of each constraint table (2.5074 ns on both pins), the larger of rise and fall
  // IEEE 1364 allows negative limits only in $setuphold and $recrem, so a negative check is written as 0.
  specify
    (posedge CLK => (Q +: D)) = (0.663, 0.571);
    (negedge RESET_B => (Q +: 1'b0)) = (0.566, 0.566);
    $setup(D, posedge CLK, 0.161);
    $hold(posedge CLK, D, 0.048);
    $recovery(posedge RESET_B, posedge CLK, 0.000);
    $removal(posedge RESET_B, posedge CLK, 0.062);
    $width(posedge CLK, 0.125);
    $width(negedge CLK, 0.134);
    $width(negedge RESET_B, 0.114);
  endspecify
endmodule
`endcelldefine
