// burnish__buf_4 functional model

`timescale 1ns / 1ps

module burnish__buf_4 (
    input  A,
    output X,
    inout  VPWR,
    inout  VGND,
    inout  VPB,
    inout  VNB
);

    assign X = A;

endmodule
