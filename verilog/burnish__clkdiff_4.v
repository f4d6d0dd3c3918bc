// burnish__clkdiff_4 model, written by char/characterise.tcl
// Delays from burnish__tt_025C_1v80.lib at 0.05 ns input slew and 0.01 pF load

`timescale 1ns / 1ps

module burnish__clkdiff_4 (
    input  A,
    output CLK,
    output CLK_N,
    inout  VPWR,
    inout  VGND,
    inout  VPB,
    inout  VNB
);

    assign CLK = A;
    assign CLK_N = ~A;

    specify
        (A => CLK) = (0.175, 0.165);
        (A => CLK_N) = (0.169, 0.175);
    endspecify

endmodule
