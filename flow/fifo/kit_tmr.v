// Kit-gate voter of the kit_tmr FIFO
// Every instance is kept, so that Yosys cannot fold the voter into other logic.

// Majority of three from kit gates: Y = AB + BC + CA, as sg13g2_and2_1 into sg13g2_a221oi_1 with
// sg13g2_inv_1 on the output (kit_majority of reports/voters.md)
module kit_maj3 (
    input  wire A,
    input  wire B,
    input  wire C,
    output wire Y
);
    wire ab, y_n;

    (* keep *) sg13g2_and2_1 and_ab (.A(A), .B(B), .X(ab));
    (* keep *) sg13g2_a221oi_1 aoi (.A1(B), .A2(C), .B1(A), .B2(C), .C1(ab), .Y(y_n));
    (* keep *) sg13g2_inv_1 out (.A(y_n), .Y(Y));
endmodule
