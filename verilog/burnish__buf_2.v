// burnish__buf_2 model, written by char/characterise.tcl
// Delays from burnish__tt_025C_1v80.lib at 0.05 ns input slew and 0.01 pF load

`timescale 1ns / 1ps

module burnish__buf_2 (
    input  A,
    output X,
    inout  VPWR,
    inout  VGND,
    inout  VPB,
    inout  VNB
);

    assign X = A;

    specify
        (A => X) = (0.107, 0.120);
    endspecify

endmodule
