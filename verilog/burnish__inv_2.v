// burnish__inv_2 model, written by char/characterise.tcl
// Delays from burnish__tt_025C_1v80.lib at 0.05 ns input slew and 0.01 pF load

`timescale 1ns / 1ps

module burnish__inv_2 (
    input  A,
    output Y,
    inout  VPWR,
    inout  VGND,
    inout  VPB,
    inout  VNB
);

    assign Y = ~A;

    specify
        (A => Y) = (0.067, 0.043);
    endspecify

endmodule
