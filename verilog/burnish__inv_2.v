// burnish__inv_2 functional model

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

endmodule
