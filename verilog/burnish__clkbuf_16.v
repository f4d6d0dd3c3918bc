// burnish__clkbuf_16 model, written by char/characterise.tcl
// Delays from burnish__tt_025C_1v80.lib at 0.05 ns input slew and 0.01 pF load

`timescale 1ns / 1ps

module burnish__clkbuf_16 (
    input  A,
    output X,
    inout  VPWR,
    inout  VGND,
    inout  VPB,
    inout  VNB
);

    assign X = A;

    specify
        (A => X) = (0.113, 0.124);
    endspecify

endmodule
