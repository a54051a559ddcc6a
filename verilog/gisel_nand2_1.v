// written by gisel verilog (make lib); edit the cell plans in gisel/, not this file

`timescale 1ns / 1ps

`celldefine
module gisel_nand2_1 (
    input A,
    input B,
    output Y
`ifdef USE_POWER_PINS
    , inout VGND, inout VNB, inout VPB, inout VPWR
`endif
);
    assign Y = ~(A&B);

    specify
        // cell_rise and cell_fall of gisel__tt_027C_3v00 at input slew 0.2 ns and load 8 fF
        (A => Y) = (0.178, 0.196);
        (B => Y) = (0.189, 0.192);
    endspecify
endmodule
`endcelldefine
