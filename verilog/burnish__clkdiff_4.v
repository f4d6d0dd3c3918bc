// burnish__clkdiff_4 functional model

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

endmodule
