// written by gisel build (make views); edit the cell plans in gisel/, not this file

`timescale 1ns / 1ps

`celldefine
module gisel_inv_1 (
    input A,
    output Y
`ifdef USE_POWER_PINS
    , inout VGND, inout VNB, inout VPB, inout VPWR
`endif
);
    assign Y = ~A;
endmodule
`endcelldefine
