// written by gisel verilog (make lib); edit the cell plans in gisel/, not this file

`timescale 1ns / 1ps

`celldefine
module gisel_tielo_1 (
    output LO
`ifdef USE_POWER_PINS
    , inout VGND, inout VNB, inout VPB, inout VPWR
`endif
);
    assign LO = 1'b0;
endmodule
`endcelldefine
