// written by gisel verilog (make lib); edit the cell plans in gisel/, not this file

`timescale 1ns / 1ps

`celldefine
module gisel_tiehi_1 (
    output HI
`ifdef USE_POWER_PINS
    , inout VGND, inout VNB, inout VPB, inout VPWR
`endif
);
    assign HI = 1'b1;
endmodule
`endcelldefine
