// written by gisel verilog (make lib); edit the cell plans in gisel/, not this file

`timescale 1ns / 1ps

`celldefine
module gisel_fill_2 (
`ifdef USE_POWER_PINS
    inout VGND, inout VNB, inout VPB, inout VPWR
`endif
);
endmodule
`endcelldefine
